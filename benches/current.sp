Rail monitor supply current bench

.include ../cells/rail_monitor.spice

.param vdd=1.8 current_slope=0.01
.param code2=0 code1=0 code0=0
.param rise_time={vdd/(current_slope*1e3)}
.param hold_time={0.05*rise_time}
.param step_max={0.5e-3/(current_slope*1e3)}

* SUPPLY
* slow ramp at every corner, so the charging current of about 1 pF stays near 10 pA
vramp ramp 0 pwl(0 0 {rise_time} {vdd} {rise_time+hold_time} {vdd} {2*rise_time+hold_time} 0)
rsource ramp rail 100
vprobe rail rail_dut 0

* TRIM
* each pin follows the rail or ground through 10 kohm, as a tie would
etrim2 drive2 0 rail 0 {code2}
etrim1 drive1 0 rail 0 {code1}
etrim0 drive0 0 rail 0 {code0}
rtrim2 drive2 trim2 10k
rtrim1 drive1 trim1 10k
rtrim0 drive0 trim0 10k

xdut rail_dut 0 trim2 trim1 trim0 rst_n rail_monitor

* LOAD
* the load gate sits on the chip's side of the probe
xload rst_n 0 0 rail rail load_out sky130_fd_sc_hd__inv_1
cwire rst_n 0 20f

.option method=gear
.tran {step_max} {2*rise_time+hold_time} 0 {step_max}

.control
set wr_singlescale
set wr_vecnames
alterparam code2=0
reset
run
wrdata current_000.dat v(ramp) v(rail) v(rst_n) i(vprobe)
alterparam code2=1
reset
run
wrdata current_100.dat v(ramp) v(rail) v(rst_n) i(vprobe)
.endc
.end

Rail monitor ripple bench

.include ../cells/rail_monitor.spice

.param vdd=1.8 ramp_slope=0.1
.param ripple_amplitude=10m ripple_frequency=10k
.param rise_time={vdd/(ramp_slope*1e3)}
.param hold_time={0.1*rise_time}
.param step_max={0.5e-3/(ramp_slope*1e3+6.2832*ripple_frequency*ripple_amplitude)}

* SUPPLY
* 20 mV peak-to-peak of 10 kHz on a 0.1 V/ms ramp at every corner; v(ramp) is the ramp alone
vramp ramp 0 pwl(0 0 {rise_time} {vdd} {rise_time+hold_time} {vdd})
vripple source ramp sin(0 {ripple_amplitude} {ripple_frequency})
rsource source rail 100

* TRIM CODE 100
rtrim2 rail trim2 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

xdut rail 0 trim2 trim1 trim0 rst_n rail_monitor

* LOAD
xload rst_n 0 0 rail rail load_out sky130_fd_sc_hd__inv_1
cwire rst_n 0 20f

.option method=gear
.tran {step_max} {rise_time+hold_time} 0 {step_max}

.control
run
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(ramp) v(rail) v(rst_n)
.endc
.end

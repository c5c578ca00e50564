Rail monitor rising trigger at one trim code

.include ../cells/rail_monitor.spice

.param vdd=1.8 slope=0.1
.param code2=1 code1=0 code0=0
.param rise_time={vdd/(slope*1e3)}
.param step_max={0.5e-3/(slope*1e3)}

* The run ends at a 1.3 V rail, past the highest trigger of the CI corners (about 1.1 V at code
* 111, ff and 70 C). Off them, sf at 27 C on 1 V/ms reaches 1.29 V at code 111 (make crossings).
* A code that has not released by then gives no trigger.
.param stop_rail=1.3
.param stop_time={stop_rail/(slope*1e3)}

* SUPPLY
vramp ramp 0 pwl(0 0 {rise_time} {vdd})
rsource ramp rail 100

* TRIM
* each pin follows the rail or ground through 10 kohm, as a tie would
etrim2 drive2 0 rail 0 {code2}
etrim1 drive1 0 rail 0 {code1}
etrim0 drive0 0 rail 0 {code0}
rtrim2 drive2 trim2 10k
rtrim1 drive1 trim1 10k
rtrim0 drive0 trim0 10k

xdut rail 0 trim2 trim1 trim0 rst_n rail_monitor

* LOAD
xload rst_n 0 0 rail rail load_out sky130_fd_sc_hd__inv_1
cwire rst_n 0 20f

.option method=gear
.tran {step_max} {stop_time} 0 {step_max}

.control
run
set wr_singlescale
set wr_vecnames
wrdata trigger.dat v(ramp) v(rail) v(rst_n)
.endc
.end

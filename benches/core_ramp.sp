Detector core ramp bench

.include ../cells/detector_core.spice
.include ../cells/output_buffer.spice

.param vdd=1.8 slope=0.1
.param rise_time={vdd/(slope*1e3)}
.param hold_time={0.1*rise_time}
.param step_max={0.5e-3/(slope*1e3)}

* SUPPLY
vramp ramp 0 pwl(0 0 {rise_time} {vdd} {rise_time+hold_time} {vdd} {2*rise_time+hold_time} 0)
rsource ramp rail 100

* TRIM CODE 100
rtrim2 rail trim2 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

xdut rail trim2 trim1 trim0 vc 0 detector_core

* LOAD
xbuffer rail vc rst_n 0 output_buffer

.option method=gear
.tran {step_max} {2*rise_time+hold_time} 0 {step_max}

.control
run
set wr_singlescale
set wr_vecnames
wrdata core_ramp.dat v(ramp) v(rail) v(vc)
.endc
.end

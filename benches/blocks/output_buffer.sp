Output buffer block bench
.include ../../cells/output_buffer.spice

.param vc_low=2m ; stage C's low level before the trigger
.param trigger_rail=0.7 ; lowest rail at which C can release

* SUPPLY
* 0.1 V/ms up to a 0.25 V rail, 10 ms there, on to 1.8 V with vc low, back to the trigger
* rail, vc released, then 1.8 V again
vsource source 0 pwl(0 0 2.5m 0.25 12.5m 0.25 28m 1.8 31m 1.8 42m {trigger_rail} 46m {trigger_rail} 57m 1.8 60m 1.8)
rsource source rail 100

* STAGE C
* vc sits at vc_low until 44 ms, then follows the rail; the select edge takes 1 us
vselect select 0 pwl(0 0 44m 0 44.001m 1)
bvc vc_drive 0 v={vc_low + v(select)*(v(rail) - vc_low)}
rvc vc_drive vc 10k

* DEVICE UNDER TEST
* the meter carries the buffer's own current, without the load's
vmeter rail rail_buffer 0
xbuffer rail_buffer vc rst_n 0 output_buffer

* LOAD
xload rst_n 0 0 rail rail load_out sky130_fd_sc_hd__inv_1
cwire rst_n 0 20f

.option method=gear
.tran 1u 60m 0 20u

* HELD LOW
* from the 0.25 V rail up to 1.8 V with vc low
.meas tran low_max_v max v(rst_n) from=2.5m to=28m
.meas tran low_at_250mv_v find v(rst_n) at=12.4m
.meas tran current_low_a find i(vmeter) at=30.9m

* RELEASE AT THE TRIGGER RAIL
.meas tran release_s trig v(vc) val={trigger_rail/2} rise=1 targ v(rst_n) val={0.9*trigger_rail} rise=1
.meas tran half_s trig v(vc) val={trigger_rail/2} rise=1 targ v(rst_n) val={trigger_rail/2} rise=1
.meas tran release_us param='release_s*1e6'
.meas tran half_us param='half_s*1e6'
.meas tran current_high_a find i(vmeter) at=59.9m

.end

* Rail monitor top: detector core and output buffer.
.include detector_core.spice
.include output_buffer.spice

.subckt rail_monitor vrail vss trim2 trim1 trim0 rst_n
xcore vrail trim2 trim1 trim0 vc vss detector_core
xbuffer vrail vc rst_n vss output_buffer

* WIRE LOADS
* core to buffer, about 30 um of met1
cw_vc vc vss 3f
.ends rail_monitor

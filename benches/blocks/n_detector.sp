Stage B block bench with stage C as its load
.include ../../cells/n_detector.spice
.include ../../cells/restoring_detector.spice
.include ../../cells/output_buffer.spice

.param vdd=1.8 slope=0.1 dva=0.3 stage_r=30meg
.param rise_time={vdd/(slope*1e3)}
.param hold_time={0.1*rise_time}
.param step_max={0.5e-3/(slope*1e3)}

* SUPPLY
* B and C draw through their own zero-volt sources, so each current is read alone
vramp ramp 0 dc 0 pwl(0 0 {rise_time} {vdd} {rise_time+hold_time} {vdd} {2*rise_time+hold_time} 0)
rsource ramp rail 100
vsupply_b rail rail_b 0
vsupply_c rail rail_c 0

* STAGE A OUTPUT
* va sits dva below the rail, behind about the output resistance of stage A at its leaker current.
* The default stage_r is the typical one. Stage A's current is about 80 times larger at ff and
* 70 C, so that corner is run with stage_r=1meg too, which leaves the lag of B and C alone.
bstage_a va_source 0 v=max(v(rail)-dva, 0)
rstage_a va_source va {stage_r}
cstage_a va 0 40f

* LOOP CLOSED
xb rail_b va vc vb 0 0 n_detector
xc rail_c vb vc 0 restoring_detector
xbuffer rail vc rst_n 0 output_buffer
cw_vc vc 0 3f
xload rst_n 0 0 rail rail load_out sky130_fd_sc_hd__inv_1
cwire rst_n 0 20f

* LOOP OPEN
* the hysteresis switch held off and held on gives the rising and falling thresholds at DC
xb_off rail va_source 0 vb_off 0 0 n_detector
xc_off rail vb_off c_off 0 restoring_detector
xb_on rail va_source rail vb_on 0 0 n_detector
xc_on rail vb_on c_on 0 restoring_detector

.option method=gear

.csparam vdd={vdd} dva={dva} rise_time={rise_time} hold_time={hold_time} step_max={step_max}

.control
* DC THRESHOLDS
dc vramp 0.3 1.4 0.0005
let off_over = v(c_off) - v(rail)/2
let on_over = v(c_on) - v(rail)/2
meas dc trip_dc find v(rail) when off_over=0 rise=1
meas dc release_dc find v(rail) when on_over=0 rise=1
set trip = "$&trip_dc"
set release = "$&release_dc"
let vb_dc = trip_dc - dva
let hysteresis_dc = trip_dc - release_dc
print vb_dc hysteresis_dc

* RAMP
save v(rail) v(vb) v(vc) i(vsupply_b) i(vsupply_c)
let t_stop = 2*rise_time + hold_time
tran $&step_max $&t_stop 0 $&step_max
let vb_over = v(vb) - v(rail)/2
let vc_over = v(vc) - v(rail)/2
let t_low = 0.25/vdd*rise_time
let t_top = rise_time
let t_fall = rise_time + hold_time
meas tran t_lift when v(vc)=0.1 rise=last from=$&t_low to=$&t_top
meas tran vc_max_reset max v(vc) from=$&t_low to=$&t_lift
meas tran b_edge_up find v(rail) when vb_over=0 fall=1 from=$&t_low
meas tran c_edge_up find v(rail) when vc_over=0 rise=1 from=$&t_low
meas tran b_edge_down find v(rail) when vb_over=0 rise=1 from=$&t_fall
meas tran c_edge_down find v(rail) when vc_over=0 fall=1 from=$&t_fall
meas tran i_b_top avg i(vsupply_b) from=$&t_top to=$&t_fall
meas tran i_c_top avg i(vsupply_c) from=$&t_top to=$&t_fall
meas tran vb_top avg v(vb) from=$&t_top to=$&t_fall
let lag_up = c_edge_up - $trip
let lag_down = $release - c_edge_down
let hysteresis_ramp = c_edge_up - c_edge_down
let c_after_b_up = c_edge_up - b_edge_up
let c_after_b_down = b_edge_down - c_edge_down
print lag_up lag_down hysteresis_ramp c_after_b_up c_after_b_down
.endc
.end

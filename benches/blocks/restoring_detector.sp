Stage C block bench with the output buffer as its load
.include ../../cells/restoring_detector.spice
.include ../../cells/output_buffer.spice

.param level=0.81 vb_low=0.19 edge=100u slope=0.1
.param hold={10*edge}

* SUPPLY
vlevel source 0 {level}
rsource source rail 100
vsupply_c rail rail_c 0

* STAGE B OUTPUT
* vb swings between the rail and V_GS(MN3) with about the edge time of stage B, behind a high source resistance
vdrive drive 0 dc {level} pwl(0 {level} {hold} {level} {hold+edge} {vb_low} {3*hold} {vb_low} {3*hold+edge} {level} {5*hold} {level})
rdrive drive vb 100meg

* DEVICE UNDER TEST AND LOADS
xc rail_c vb vc 0 restoring_detector
xbuffer rail vc rst_n 0 output_buffer
cw_vc vc 0 3f
xload rst_n 0 0 rail rail load_out sky130_fd_sc_hd__inv_1
cwire rst_n 0 20f

.option method=gear

.csparam level={level} vb_low={vb_low} edge={edge} hold={hold} slope={slope}

.control
* THRESHOLD
dc vdrive 0 $&level 0.0005
let vc_over = v(vc) - level/2
meas dc vb_threshold find v(vb) when vc_over=0 fall=1
set threshold = "$&vb_threshold"
let threshold_ratio = vb_threshold/level
print threshold_ratio

* LEAKAGE ONCE B HAS TRIPPED
alter vdrive dc=$&vb_low
op
let i_leaker = @m.xc.xmp5.msky130_fd_pr__pfet_01v8_lvt[id]
let i_finisher = @m.xc.xmnf.msky130_fd_pr__nfet_01v8[id]
let finisher_ratio = i_finisher/i_leaker
print i_leaker i_finisher finisher_ratio

* SUPPLY CURRENT AT 1.8 V
alter vlevel dc=1.8
op
let i_c_top = i(vsupply_c)
print i_c_top
alter vlevel dc=$&level

* EDGES
* delays are read from vb crossing the threshold, and also given as rail travel at the slope in V/ms
let t_stop = 5*hold
let t_step = edge/100
tran $&t_step $&t_stop 0 $&t_step
let vb_over = v(vb) - $threshold
let vc_over = v(vc) - level/2
meas tran t_b_down when vb_over=0 fall=1
meas tran t_c_up when vc_over=0 rise=1
meas tran t_b_up when vb_over=0 rise=1
meas tran t_c_down when vc_over=0 fall=1
let delay_up = t_c_up - t_b_down
let delay_down = t_c_down - t_b_up
let travel_up = delay_up*slope*1e3
let travel_down = delay_down*slope*1e3
print delay_up delay_down travel_up travel_down
.endc
.end

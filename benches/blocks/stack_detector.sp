Stack detector block bench
.include ../../cells/stack_detector.spice
.include ../../cells/n_detector.spice

.param vdd=1.8 slope=0.1 code=4 vtrip=0.6 ; V_B, where stage B trips
.param rise_time={vdd/(slope*1e3)}
.param hold_time={0.1*rise_time}
.param step_max={0.5e-3/(slope*1e3)}
.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* SUPPLY
vsource source 0 pwl(0 0 {rise_time} {vdd} {rise_time+hold_time} {vdd} {2*rise_time+hold_time} 0)
rsource source rail 100

* TRIM PINS
* each pin goes to the rail or to ground through 10 kohm; the open side is 1 Tohm
rtrim2_up rail trim2 {bit2 > 0.5 ? 10k : 1T}
rtrim2_down trim2 0 {bit2 > 0.5 ? 1T : 10k}
rtrim1_up rail trim1 {bit1 > 0.5 ? 10k : 1T}
rtrim1_down trim1 0 {bit1 > 0.5 ? 1T : 10k}
rtrim0_up rail trim0 {bit0 > 0.5 ? 10k : 1T}
rtrim0_down trim0 0 {bit0 > 0.5 ? 1T : 10k}

* DEVICE UNDER TEST
* the meter carries stage A's own current, without the load's
vmeter rail rail_a 0
xa rail_a trim2 trim1 trim0 va 0 f stack_detector

* STAGE B AS THE LOAD
* vc held low keeps the hysteresis switch open
xload rail va 0 load_vb 0 0 n_detector

.tran {step_max} {2*rise_time+hold_time} 0 {step_max}

* TRIP POINT
.meas tran trip_rise_v find v(rail) when v(va)={vtrip} rise=1
.meas tran trip_fall_v find v(rail) when v(va)={vtrip} fall=1
.meas tran follow_v find v(rail) when v(va)=0.1 rise=1

* FALLING RAIL
.meas tran va_fall_800 find v(va) when v(rail)=0.8 fall=1
.meas tran va_fall_700 find v(va) when v(rail)=0.7 fall=1
.meas tran va_fall_600 find v(va) when v(rail)=0.6 fall=1
.meas tran va_fall_500 find v(va) when v(rail)=0.5 fall=1

.meas tran current_trip_a find i(vmeter) when v(va)={vtrip} rise=1
.meas tran current_top_a find i(vmeter) at={rise_time+0.9*hold_time}
.meas tran g1_trip find v(xa.g1) when v(va)={vtrip} rise=1
.meas tran g2_trip find v(xa.g2) when v(va)={vtrip} rise=1
.meas tran g4_trip find v(xa.g4) when v(va)={vtrip} rise=1
.meas tran nf_trip find v(xa.nf) when v(va)={vtrip} rise=1
.meas tran va_trip find v(va) when v(va)={vtrip} rise=1
.meas tran rail_trip find v(rail) when v(va)={vtrip} rise=1

* DROPS IN MV
.meas tran dva_rise_mv param='1000*(trip_rise_v-vtrip)'
.meas tran dva_fall_mv param='1000*(trip_fall_v-vtrip)'
.meas tran unit_mv param='1000*(g2_trip-g4_trip)/4'
.meas tran fixed_mv param='1000*(g4_trip-nf_trip)'
.meas tran mp2_mv param='1000*(nf_trip-va_trip)'
.meas tran top_mv param='1000*(rail_trip-g2_trip)'
.meas tran current_ratio param='current_top_a/current_trip_a'

.end

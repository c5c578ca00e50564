Stage B headroom at the release of code 000
.include ../../cells/n_detector.spice
.include ../../cells/restoring_detector.spice

.param dva=0.05 rail_level=0.6 frequency=1meg

* SUPPLY
vrail rail 0 {rail_level}

* STAGE A OUTPUT
* dva is taken as the stack drop of code 000, under the 0.08 V of the first circuit, so the rail is low
bstage_a va 0 v=max(v(rail)-dva, 0)

* HYSTERESIS SWITCH HELD ON
* vc at the rail gives the falling threshold, and stage C on vb is the real load
xb rail va rail vb 0 0 n_detector
xc rail vb c_out 0 restoring_detector

* VB PROBE
* a second copy, held off, takes a unit AC current on vb before the trip
xb_probe rail va 0 vb_probe 0 0 n_detector
xc_probe rail vb_probe c_probe 0 restoring_detector
iprobe 0 vb_probe dc 0 ac 1

.option method=gear

.csparam dva={dva} frequency={frequency}

.control
* RELEASE RAIL
dc vrail 0.3 1.4 0.0005
let c_over = v(c_out) - v(rail)/2
let release_rail = 0
meas dc release_rail find v(rail) when c_over=0 rise=1
if release_rail < 0.3
  echo "release not found"
  quit 1
end
set release = "$&release_rail"

* HEADROOM AT THE RELEASE
alter vrail dc=$release
op
let vds_mn1 = v(xb.d1)
let vsg_mpr = v(rail) - v(xb.g)
let vds_mnc = v(xb.g) - v(xb.d1)
let i_leaker = @m.xb.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let i_bias = @m.xb.xmdb.msky130_fd_pr__nfet_01v8[id]
let v_bias = v(xb.bias)
echo "release_rail = $release"
print vds_mn1 vsg_mpr vds_mnc i_leaker i_bias v_bias

* VB CAPACITANCE
* taken 10 mV of rail below the rising trip, with vb still near the rail
dc vrail 0.3 1.4 0.0005
let c_probe_over = v(c_probe) - v(rail)/2
let trip_rail = 0
meas dc trip_rail find v(rail) when c_probe_over=0 rise=1
if trip_rail < 0.3
  echo "trip not found"
  quit 1
end
alter vrail dc=$&trip_rail-0.01
ac lin 1 $&frequency $&frequency
let vb_capacitance = imag(1/v(vb_probe))/(2*pi*frequency)
print vb_capacitance
.endc
.end

Trim switch drops just above the trigger

.include ../cells/rail_monitor.spice

.param vdd=1.8 slope=0.1 stop_v=1.1
.param rise_time={vdd/(slope*1e3)}
.param step_max={0.5e-3/(slope*1e3)}

* SUPPLY
vramp ramp 0 pwl(0 0 {rise_time} {vdd})
rsource ramp rail 100

* TRIM
* each pin goes to the rail or to ground through 10 kohm; the open side is 1 Tohm,
* and the control block below alters them for codes 000, 011 and 100
rtrim2_up rail trim2 1T
rtrim2_down trim2 0 10k
rtrim1_up rail trim1 1T
rtrim1_down trim1 0 10k
rtrim0_up rail trim0 1T
rtrim0_down trim0 0 10k

xdut rail 0 trim2 trim1 trim0 rst_n rail_monitor

* LOAD
xload rst_n 0 0 rail rail load_out sky130_fd_sc_hd__inv_1
cwire rst_n 0 20f

.option method=gear
.tran {step_max} {stop_v*rise_time/vdd} 0 {step_max}

.control
* The switch nodes carry their names in the extracted core, xa_g1 for the schematic's xa.g1,
* because every row of this configuration is judged on the drawn core.
save v(rail) v(rst_n) v(xdut.xcore.xa_g1) v(xdut.xcore.xa_g2) v(xdut.xcore.xa_g4)
set failures = 0

* CODE 000
run
let release = v(rst_n) - v(rail)/2
let s1 = v(rail) - v(xdut.xcore.xa_g1)
let s2 = v(xdut.xcore.xa_g1) - v(xdut.xcore.xa_g2)
let s4 = v(xdut.xcore.xa_g2) - v(xdut.xcore.xa_g4)
let start_time = 0
meas tran start_time when v(rail)=0.25 rise=1
let trigger_000_v = 0
let sample_time = 0
meas tran trigger_000_v find v(rail) when release=0 rise=1 from=$&start_time
if trigger_000_v > 0
  let sample_v = trigger_000_v + 5e-3
  meas tran sample_time when v(rail)=$&sample_v rise=1
end
if sample_time > 0
  meas tran s1_v find s1 at=$&sample_time
  meas tran s2_v find s2 at=$&sample_time
  meas tran s4_v find s4 at=$&sample_time
  let drop_000_s1_mv = 1000*s1_v
  let drop_000_s2_mv = 1000*s2_v
  let drop_000_s4_mv = 1000*s4_v
  print drop_000_s1_mv drop_000_s2_mv drop_000_s4_mv
  set drops_000 = ( $&drop_000_s1_mv $&drop_000_s2_mv $&drop_000_s4_mv )
else
  let failures = $failures + 1
  set failures = $&failures
end

* CODE 011
alter rtrim1_up = 10k
alter rtrim1_down = 1e12
alter rtrim0_up = 10k
alter rtrim0_down = 1e12
run
let release = v(rst_n) - v(rail)/2
let s1 = v(rail) - v(xdut.xcore.xa_g1)
let s2 = v(xdut.xcore.xa_g1) - v(xdut.xcore.xa_g2)
let s4 = v(xdut.xcore.xa_g2) - v(xdut.xcore.xa_g4)
let start_time = 0
meas tran start_time when v(rail)=0.25 rise=1
let trigger_011_v = 0
let sample_time = 0
meas tran trigger_011_v find v(rail) when release=0 rise=1 from=$&start_time
if trigger_011_v > 0
  let sample_v = trigger_011_v + 5e-3
  meas tran sample_time when v(rail)=$&sample_v rise=1
end
if sample_time > 0
  meas tran s4_v find s4 at=$&sample_time
  let drop_011_s4_mv = 1000*s4_v
  print drop_011_s4_mv
  set drops_011 = ( $&drop_011_s4_mv )
else
  let failures = $failures + 1
  set failures = $&failures
end

* CODE 100
alter rtrim2_up = 10k
alter rtrim2_down = 1e12
alter rtrim1_up = 1e12
alter rtrim1_down = 10k
alter rtrim0_up = 1e12
alter rtrim0_down = 10k
run
let release = v(rst_n) - v(rail)/2
let s1 = v(rail) - v(xdut.xcore.xa_g1)
let s2 = v(xdut.xcore.xa_g1) - v(xdut.xcore.xa_g2)
let s4 = v(xdut.xcore.xa_g2) - v(xdut.xcore.xa_g4)
let start_time = 0
meas tran start_time when v(rail)=0.25 rise=1
let trigger_100_v = 0
let sample_time = 0
meas tran trigger_100_v find v(rail) when release=0 rise=1 from=$&start_time
if trigger_100_v > 0
  let sample_v = trigger_100_v + 5e-3
  meas tran sample_time when v(rail)=$&sample_v rise=1
end
if sample_time > 0
  meas tran s1_v find s1 at=$&sample_time
  meas tran s2_v find s2 at=$&sample_time
  let drop_100_s1_mv = 1000*s1_v
  let drop_100_s2_mv = 1000*s2_v
  print drop_100_s1_mv drop_100_s2_mv
  set drops_100 = ( $&drop_100_s1_mv $&drop_100_s2_mv )
else
  let failures = $failures + 1
  set failures = $&failures
end

* LARGEST
* a code without a release fails the deck, so no drop is taken from an old value
if $failures > 0
  echo "Error: switch_drop found no release at $failures code(s)"
  quit 1
end
let drop_max_mv = 0
foreach drop $drops_000 $drops_011 $drops_100
  let drop_max_mv = max(drop_max_mv, $drop)
end
print drop_max_mv
.endc
.end

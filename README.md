# Rail monitor

The rail monitor is the power-on reset of a light-harvested SKY130 sensor chip. It watches the photovoltaic storage rail `vrail`, which is also its only supply, holds `rst_n` low while the rail is below a trimmed 0.80 V, and releases it rail to rail once the rail passes that level. On a continuous ramp the release comes at the trigger and the output reasserts 20 to 60 mV lower, so ripple on a slowly charging rail gives one clean edge. A rail that stops inside that band can release or reassert there (doc/datasheet.rst). The monitor draws nanoamps from the rail.

The core is a cascade of three generalized voltage detectors, after "A Novel and Highly Versatile Voltage Monitoring Circuit Enabling Power Consumption and Area Minimization" (Section 3). Each detector compares a leaker, a device at V_GS = 0, with a stack that the rail drives. A PMOS detector raised by a stack of diode-connected units (A) drives an NMOS detector (B), which drives a two-transistor PMOS detector (C). Stage B's leaker is an lvt NMOS whose current a PMOS mirror carries onto `vb`, so `vb` is loaded by drains and gates only. Two small current mirrors driven by MIM capacitors return to stage A's output the charge that its stack's wells take on a ramp. The rising one is limited to a share of stage A's leaker current, so it never makes a release early, and the falling one is not, so a fast power-down reasserts the output even at slow PMOS, 0 C and the kit's low capacitor corner. The last stage swings rail to rail, so the two-inverter buffer after it draws no crowbar current. Three static trim pins take units in or out of stage A's stack, and a positive-feedback device across stage B gives the hysteresis. The detector core is drawn (layout/draw_core.py) and every row is judged on its extracted netlist, as the next section describes.

```
 vrail ─┬──────────────────┬───────────────────┬───────────────────┬──────────
        │                  │                   │                   │
  ┌─────┴──────┐ va  ┌─────┴──────┐  vb  ┌─────┴──────┐  vc  ┌─────┴──────┐
  │ A  PMOS    ├────►│ B  NMOS    ├─────►│ C  PMOS 2T ├──┬──►│ output     ├──► rst_n
  │ stack and  │     │ det, leak  │      │ + finisher │  │   │ buffer     │
  │ trim units │     │ mirror, MH │◄─────┼────────────┼──┘   │ two inv    │
  └─────┬──────┘     └────────────┘  vc  └────────────┘      └────────────┘
   trim2..trim0                  (detector_core)               (output_buffer)
```

## The netlist that signs off

Magic gives the diffusion of a net that touches no device terminal to one terminal on that net, whatever well that terminal sits in. In the drawn core it puts the substrate taps' p+ diffusion on vss (about 132 um2) on a PMOS dummy in the n-well of stage A's output `va`, so a simulation of Magic's netlist carries about 200 fF of p+ to n-well junction from `va` to vss that the silicon lacks, since the taps sit in the substrate. Both configurations therefore sign off on Magic's netlist less exactly the taps' area and perimeter. `make netlist` draws the core, takes Magic's own netlist from the build-only configuration layout/detector_core.toml, and `scripts/substrate_taps.py` measures the taps in the GDS, takes them off the one PMOS terminal on vss that holds them, checks that nothing else changed, and writes build/silicon/detector_core.spice, which signoff/ names as the core's `extracted` netlist. The design notes give the figures.

## Ports

| Port | Direction | Description |
|---|---|---|
| vrail | supply | storage rail, 0 to 1.8 V, the only supply |
| vss | ground | |
| trim2, trim1, trim0 | input, static | trim code, a pin at vrail puts its units into the stack; mid code 100 |
| rst_n | output | low below the trigger, at vrail above it |

## Results

The first table is spec/table.md of `signoff run signoff/rail_monitor.toml`, the README's test command, at the corners tt (27 C, 0.1 V/ms), ss_cold (0 C, 0.01 V/ms), ff_hot (70 C, 1 V/ms), sf and fs (27 C, 0.1 V/ms), with 30 mismatch samples for the trigger sigma and 20 a corner for the trimmed trigger, which runs at 27 C at every corner. Every figure comes from the detector core extracted from its layout, less the substrate taps' junction (above), with the output buffer and the load cell as schematics. The sign-off tool marks such a mixed netlist "on the schematic", and its log names detector_core as extracted. The two lag rows are the project's own (ramp against a ramp 1000 times slower, 10 mV an edge), and so are the two grid rows, which ramp code 100 at 0, 27 and 70 C on 0.01, 0.1 and 1 V/ms at every corner: one release and one reassert at each of the 45 points, and no release more than 10 mV before the 0.01 V/ms trigger at the same corner and temperature. The model row compares the Verilog-A model, fitted at each corner by the model bench from block runs of the extracted core, with the extracted core itself at codes 000 to 111, 0 C and 70 C, on the corner's ramp. Open items and the crossings that fail outside CI are listed in signoff/pending, doc/crossings.rst records every crossing, and the design notes (doc/design_notes.rst) explain each failure.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| releases once, rail to rail, at typical (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| releases once, rail to rail, at every corner (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| trigger after trim at 27 C, code chosen per corner and sample | at least 0.75, at most 0.85 | 0.77422 | V | fs temp=27 sample 7 | 0.77422 | 0.82472 | met on the schematic |
| trigger(mid code 4) minus trigger(code 0) | at least 0.14 | 0.19299 | V | tt | 0.19299 | 0.19299 | met on the schematic |
| trigger(code 7) minus trigger(mid code 4) | at least 0.14 | 0.14801 | V | tt | 0.14801 | 0.14801 | met on the schematic |
| largest step between adjacent codes | at most 0.05 | 0.049999 | V | tt | 0.049999 | 0.049999 | met on the schematic |
| smallest step between adjacent codes (code up, trigger up) | at least 0 | 0.047499 | V | tt | 0.047499 | 0.047499 | met on the schematic |
| trigger sigma under mismatch before trim, mid code | at most 0.015 | 0.0092114 | V | tt, sigma of 30 samples | 0.0092114 | 0.0092114 | met on the schematic |
| untrimmed trigger at 0 C minus at 27 C | at least -0.15, at most 0.15 | 0.063 | V | sf | -0.056616 | 0.063 | met on the schematic |
| untrimmed trigger at 70 C minus at 27 C | at least -0.15, at most 0.15 | 0.13803 | V | fs | 0.1035 | 0.13803 | met on the schematic |
| stretch: untrimmed shift to 0 C | at least -0.08, at most 0.08 | 0.063 | V | sf | -0.056616 | 0.063 | met on the schematic (stretch) |
| stretch: untrimmed shift to 70 C | at least -0.08, at most 0.08 | 0.13803 | V | fs | 0.1035 | 0.13803 | missed on the schematic (stretch) |
| rising trigger minus falling release on the corner's ramp | at least 0.02, at most 0.06 | 0.028455 | V | sf | 0.028455 | 0.043552 | met on the schematic |
| output edges on a 0.1 V/ms ramp with 20 mV pp of 10 kHz ripple | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| output excursions above 100 mV between a 0.25 V rail and the release edge | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| DC current, rail 0 to 1.8 V, outside 60 mV of either threshold | at most 20 | 14.692 | nA | tt | 14.692 | 14.692 | met on the schematic |
| model against transistors: worst trigger error over codes 0 to 7 at 0 C and 70 C | at most 0.01 | 0.002505 | V | ff_hot | 0.000731 | 0.002505 | met on the schematic |
| largest drop of an ON trim switch just above the trigger, codes 000, 011 and 100 | at most 0.5 | 0.1027 | mV | tt | 0.1027 | 0.1027 | met on the schematic |
| rising lag: trigger on the corner's ramp minus trigger on a ramp 1000 times slower, code 100 | at least -0.01, at most 0.01 | 0.009947 | V | fs | 0.000231 | 0.009947 | met on the schematic |
| falling lag: reassert on a ramp 1000 times slower minus reassert on the corner's ramp, code 100 | at least -0.01, at most 0.01 | 0.007215 | V | fs | -0.000165 | 0.007215 | met on the schematic |
| releases once and reasserts once, rail to rail, at 0, 27 and 70 C on 0.01, 0.1 and 1 V/ms (1 = yes), code 100 | at least 1 | 1 |  | tt slope=0.01 temp=0 | 1 | 1 | met on the schematic |
| trigger on the ramp minus trigger on 0.01 V/ms at the same corner and temperature, code 100 | at least -0.01 | -0.000702 | V | sf slope=0.1 temp=27 | -0.000702 | 0.47858 | met on the schematic |

The hysteresis and untrimmed shift rows are met at the five corners on their own ramps, but not at every pairing. On 1 V/ms at 0 C the hysteresis misses at tt, ss, sf and fs: 4.6, 322.7, 387.3 and 162.2 mV with nominal passives (`make crossings`), and 4.6, 273.9, 387.3 and 162.2 mV with each corner's passives (the grid of the sign-off). The untrimmed shift to 0 C on 1 V/ms is +223.9 mV at ss and +286.1 mV at sf (crossings) against 150 mV. The design notes show these out of reach within the 20 nA current row, and signoff/pending lists them with their figures, beside the lags and hysteresis that miss at other pairings off the CI ramps.

The drawn core's own configuration, `signoff run signoff/detector_core.toml`, passes DRC, LVS and its planted layout fault, and judges the core alone with `vc` loaded by the output buffer:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| detector core alone, vc loaded by the output buffer: rising release minus falling reassert on the corner's ramp | at least 0.02, at most 0.06 | 0.027611 | V | sf | 0.027611 | 0.043174 | met |

![Layout of the detector core](doc/detector_core_layout.png)

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives these figures with the trim tables and the typical curves, generated by `make datasheet` from the sign-off run.

## Setting up

The project needs ngspice 45, Magic and netgen, OpenVAF (which compiles the Verilog-A model for ngspice), the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3.11 with the packages of requirements.txt (gdstk draws the layout), and `signoff`, the project's sign-off tool, which runs DRC, LVS, extraction and the benches. Only a `signoff run` whose last line reads `SIGNOFF PASS` is a sign-off. SIGNOFF OPEN means that every failing item is on the open list in signoff/pending.

Run the main job, the typical ramp at code 100 on the extracted core, which prints its trigger (it exits 0 when the simulation ran, whatever a row says):

    make ramp

Pass the tests (pytest on the measurement code, the layout drawn and the Verilog-A model compiled from source, then `signoff run` whole on each configuration in signoff/):

    make check

`.ci/run` installs the packages and runs `make check`. On a clean clone with an empty HOME it took 30 min 19 s on this machine's 8 cores (456 tests passed): both configurations end SIGNOFF PASS, with the tables above. Earlier runs of the same circuit took 26 min 1 s to 29 min 51 s, and the previous revision's run 31 min 31 s on the same machine the same day, where that revision had once taken 10 min 39 s, so the time follows the machine's load and sits at the specification's 30-minute aim. The trim bench finds a mismatch sample's code by a search of two to four ramps in one ngspice process, the tempco bench runs its three temperatures in one process, and the model bench holds one copy of the core in each block deck, which with the smaller core brought CI down from 27 minutes. `make model` compiles model/rail_monitor.va with OpenVAF. `make sweeps` fits the model at each corner with the model bench and sweeps it over code, temperature (0 to 70 C in 5 C steps) and ramp slope (0.001 to 10 V/ms), writing doc/model_sweeps.csv and doc/model_sweeps.rst, which hold model figures only. `make netlist` writes the netlist that signs off, `make va_load` splits `va`'s load by contributor, `make crossings` runs the 45 pairings of process, temperature and slope with nominal passives, judges the untrimmed shift at each process and slope, and runs a fast power-down at ss and sf, 0 C, with low passives and the 1 V/ms ramp straight back down at each process with its CI corner's passives, outside CI (29 minutes at `JOBS=5`), and writes doc/crossings.rst, `make blocks` runs the block benches at tt, `make tables` writes the device tables, and `make datasheet` regenerates the datasheet's tables and plots from a sign-off run.

The monitor has no logic: its trim pins are static and its only gates are the buffer's transistors, so there is no logic bench, Icarus test, OpenROAD flow or logic fault.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: stack_detector, n_detector, restoring_detector (in detector_core), output_buffer, and the top rail_monitor |
| layout/ | draw_core.py (gdstk), which draws detector_core from the device sizes of cells/, detector_core.toml, the build-only configuration from which `make netlist` takes Magic's own netlist, and plot_core.py, which renders doc/detector_core_layout.png (`$PYTHON_EXE layout/plot_core.py build/gds/detector_core.gds`) |
| benches/ | ngspice testbenches: ramp, lag, ripple, current, trigger (driven by the trim and tempco benches), switch_drop, core_ramp, and block benches in benches/blocks/ |
| scripts/ | measurement code, the trim, temperature and crossing drivers, the model bench and sweeps, the datasheet generator, the device tables, a runner for block decks, substrate_taps.py, which writes the netlist that signs off, and node_capacitance.py, which splits a node's load by contributor (`make va_load`) |
| model/ | rail_monitor.va, the Verilog-A model for OpenVAF, with the transistor top's ports |
| tests/ | pytest cases of the measurement code, and the planted faults in tests/faults/ (one layout fault, two circuit faults) |
| signoff/ | the two sign-off configurations (rail_monitor of kind models, detector_core of kind analog), the copies of the locked limits, and the open list |
| doc/ | datasheet with its generated tables and plots, design review table, design notes, crossings, model sweeps, device tables and the layout plot |

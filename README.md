# KOLSAR

KOLSAR is an 8-bit successive-approximation ADC macro for IHP SG13G2, built in sg13_lv MOS and cap_cmim for a battery microcontroller. It converts 0 to 1.0 V (vref) at 100 kS/s from a 1 MHz clock, ten cycles a conversion, and sleeps with its analog blocks off while `en` is low. The DAC is split 4 + 4 with a bridge capacitor, and the input is sampled on the bottom plates of the MSB side while the top plate is held at a common-mode voltage.

```
            vin ──[sample_switch]── vs ─┐
                                         │      ┌──────────── dac ─────────────┐
   vref ─────────────────────────────────┼──────┤ 9 x dac_switch   top_switch  │── top ──┐
                                         │      │ cdac: 8 4 2 1 cs │ 8 4 2 1 Cb│── ref ──┤
   vcm_gen ── vcm ───────────────────────┴──────┤                              │         │
                                                └──────────────────────────────┘   comparator
                                                                                          │ cmp
   clk, en ──► sar_logic ── sample, rst, d[7:0], clk_cmp, cmp_en, vcm_en, vcm_fast ◄──────┘
                    │
                    └── dout[7:0], done
```

| Block | File | Function |
|---|---|---|
| sample_switch | circuits/sample_switch.spice | Transmission gate from vin to the bottom-plate bus vs |
| dac_switch | circuits/dac_switch.spice | Drives one bottom plate to vs, vref or vss, break before make |
| cdac | circuits/cdac.spice | Split capacitor array, bridge Cb and reference capacitor Cr, whose bottom plate br is held by copies of the plate drivers |
| top_switch | circuits/top_switch.spice | Resets top and ref to vcm through stacked NMOS and PMOS, and top_lsb to vss |
| dac | circuits/dac.spice, layout/dac.py | cdac, nine dac_switch, the reference-plate drivers, top_switch and 10 pF of vref decoupling, drawn and extracted |
| vcm_gen | circuits/vcm_gen.spice | rhigh divider at vref/2 with 10 pF of MOS decoupling and a fast-start leg |
| comparator | circuits/comparator.spice | Double-tail dynamic comparator that ends its own integration once its SR latch holds the decision |
| kolsar_core | circuits/kolsar_core.spice | The analog top level |
| sar_logic | rtl/sar_logic.sv | Sequencer and successive-approximation register |

## Results

The figures below come from one `.ci/run` in a clean clone with an empty HOME, at the commit "Place no topvia2 or via cut in a box too small to hold one" (2026-12-26). Only the DAC core is extracted: every transistor bench simulates its capacitance-only extraction from the drawn layout, while the comparator, sample switch, vcm_gen and the logic's kit buffers are schematics. The model takes its capacitors from the same extraction, and its rows are the worst of 30 fixed-seed mismatch samples at each corner unless a row says nominal. The nominal model runs without noise.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| 16 DC inputs, worst code error (dc_codes, dc_codes_typical) | at most 1 LSB | 0 | 0 | 0 | transistors, extracted DAC core |
| First conversion after sleep, codes 19, 136, 253 (first_conversion) | at most 1 LSB | 0 | 0 | 0 | transistors, extracted DAC core |
| Quarter-LSB decision time (decide_slow_cold) | at most 10 ns | | 2.20 ns | | transistors, extracted DAC core |
| DNL, worst of 30 (dnl) | at most 0.5 LSB | 0.27 | 0.27 | 0.29 | model on the extracted DAC core |
| Endpoint INL, worst of 30 (inl) | at most 1 LSB | 0.23 | 0.21 | 0.23 | model on the extracted DAC core |
| SNDR at -0.3 dBFS, lowest of 30 (sndr) | at least 46 dB | 48.5 dB | 48.9 dB | 48.0 dB | model on the extracted DAC core |
| SNDR stretch (sndr_stretch) | at least 48 dB, gates nothing | 48.5 dB | 48.9 dB | 48.0 dB | model on the extracted DAC core |
| Model against transistors, 16 inputs (model_agreement) | at most 1 LSB | 0 | 0 | 0 | model and transistors, extracted DAC core |
| Total power at 100 kS/s (power_typical) | at most 5 uW | 2.29 uW | | | transistors, extracted DAC core |
| Sleep current of the analog blocks (sleep_current) | at most 1 uA | | | 0.333 uA | transistors, extracted DAC core |
| Comparator offset before trim, sigma of 30 (comparator_offset_sigma) | reported | 3.4 mV | 4.0 mV | 3.7 mV | schematic comparator |
| Comparator noise, estimate from .noise with the second stage (comparator_noise). At slow_cold the PMOS pair's nodes reach mid-supply only after the comparator has decided, so this estimate leaves out part of that pair's noise there. | reported | 425 uV | 276 uV | 556 uV | schematic comparator |
| Logic testbench failures and conversions checked (logic_failures, logic_checked) | 0, at least 256 | 0, 506 | | | model and RTL |
| Unknown outputs after reset (logic_reset) | 0 | 0 | | | RTL and gate-level netlist |
| Routing violations (flow_route) | 0 | 0 | | | stock flow |
| Setup and hold slack, slow Liberty corner (flow_setup_slow, flow_hold_slow) | at least 0 | 97.4 ns, 0.41 ns | | | stock flow |
| Setup and hold slack, fast Liberty corner (flow_setup_fast, flow_hold_fast) | at least 0 | 98.7 ns, 0.14 ns | | | stock flow |
| Bridge error of the drawn core (bridge_error, signoff/dac.toml) | at most 0.05 LSB | 0.003 | 0.019 | 0.017 | extracted DAC core |
| Wrong quarter-LSB decisions at trials 128 and 254 (kick_decisions) | 0 | 0 | 0 | 0 | transistors, extracted DAC core |
| Spread of the comparator's threshold in the core over trials 16, 128, 240, 254 (kick_spread) | at most 0.1 LSB | 0.008 | 0.015 | 0.027 | transistors, extracted DAC core |
| Transition levels at the major carries, transistors against the model (model_transitions) | at most 0.1 LSB | 0.013 | 0.017 | 0.031 | transistors and model, extracted DAC core |
| Lowest top_lsb while it floats (top_lsb_min) | at least -0.28 V | -0.060 V | -0.058 V | -0.061 V | transistors, extracted DAC core |
| Charge through top_lsb's reset NMOS while it floats (top_lsb_leak) | at most 0.02 LSB | 0.0027 | 0.0027 | 0.0089 | transistors, extracted DAC core |
| DNL with nominal devices, no noise (dnl_nominal) | at most 0.05 LSB | 0.017 | 0.029 | 0.039 | model on the extracted DAC core |
| vcm against vref/2 at the first sampling instant after a wake (vcm_at_wake) | at most 100 mV | 5.5 mV | 3.9 mV | 7.5 mV | transistors, extracted DAC core |
| vcm slew there (vcm_slew_at_wake) | at most 20 uV/ns | 0.0 | 0.1 | 0.0 | transistors, extracted DAC core |
| Worst vref path, pin to an up-driver or the decoupling (vref_path) | at most 10 ohm | 3.97 ohm | | | drawn DAC core, kit's high-end sheet and via resistances |
| Worst vss path, reference-plate driver to a down-driver (vss_path) | at most 10 ohm | 3.63 ohm | | | drawn DAC core, kit's high-end sheet and via resistances |

The last eleven rows are the project's own, from the plan's budgets. The two path rows are computed from the drawn shapes once, not at a corner, and hold at every corner because they take the kit's high-end resistances. signoff/dac.toml passes the kit's DRC and LVS on the drawn core, whose area is 38,322 um2, and its layout fault is caught (bridge_error 2.56 LSB). signoff/kolsar.toml catches its three planted faults (bridge_one_unit at 1.05 LSB of dnl_nominal). The run ended SIGNOFF PASS for both configurations, and `signoff/pending` is empty. The stretch row sndr_stretch, which gates nothing, was met with 48.009 dB in its lowest sample of 30, at fast_hot.

## Use

Two commands cover a fresh clone. Each makes the Python environment in build/venv from requirements.txt when it is missing.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make sim` | Builds the logic and the DAC core, then converts the 16 DC inputs at typical with the transistors and then with the model (the adc_dc bench) | about 6 minutes (6 min 22 s on a fresh clone with an empty HOME, four ngspice runs side by side) |
| `make test` | Runs the project's own tests (pytest) | under a minute |

`make sim` ends with a table of the 16 inputs, each with its ideal code, the transistors' code and the model's. The table is read from build/sim/spec/adc_dc/typical/command.log, which holds every figure that the bench printed, and the run's decks, waveforms and logs are in the same folder. build/sim/spec/values.csv holds the bench's three rows only.

The other targets: `make build` compiles the logic, writes its gate-level netlist and draws the DAC core. `make model` runs the model bench once at typical without mismatch, `make logic` runs the logic testbench and the reset test, and `make flow` runs the stock OpenROAD flow into build/flow. `make rules` runs scripts/layout_rules.py on the drawn core. `make datasheet` runs the model bench (30 samples) and the power bench at typical, about 20 minutes, and remakes the datasheet's plots from them. `make check` builds everything from source, runs `make test` and the rule script, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. CI runs it through `.ci/run`. `make crossings` runs the shortest bench of each block at the corner crossings, outside CI.

The project needs `signoff`, the sign-off command of this machine, together with ngspice (with XSPICE d_cosim), Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, KLayout's Python module (`$PYTHON_EXE`, by default /opt/eda/bin/python3, for the layout script), the IHP SG13G2 PDK under `PDK_ROOT`, and python3 with its venv module. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in `signoff/pending`, which CI prints.

The datasheet is doc/datasheet.rst.

## Layout

The DAC core is drawn by layout/dac.py, a klayout.db script that places the kit's own PCells (cmim, nmos, pmos, ptap1, ntap1) and draws every wire itself. `make layout` writes build/layout/dac.gds, which is never committed, and doc/dac_layout.png is made from it by `make doc/dac_layout.png`. The core measures 210.0 um by 182.5 um (38,322 um2).

![DAC core](doc/dac_layout.png)

- The array holds 50 units of 5.5 um on a 10 um pitch, inside a ring of 46 dummy units whose plates are tied to vss. The LSB side (four columns) sits left of the bridge column, and the MSB side (nine columns) right of it. The MSB units and Cr's 17 units share the MSB side in interleaved columns, with the MSB bits in a common-centroid pattern.
- Each column's top plates are joined by a topmetal2 strap that starts at the dummy row below the array, so every unit has the strap across both of its edges. The straps of top_lsb, top and ref end on three bars above the array and drop to top_switch on topmetal2 lines in the order ref, top, top_lsb.
- Every bottom plate drops through a via stack to a metal3 track under its own column, and the tracks end on metal4 buses below the array. The tracks do run under the straps. Between two rows, where no unit's bottom plate covers them, a metal4 sheet on vss lies between the tracks and the strap.
- The bridge has a vss line on metal5 on each side, one towards the LSB units and one between its landing on top and the MSB units.
- top_switch is drawn as two mirror halves about the inverter that makes rst_b, with ref's devices on the left and top's on the right. The top and ref lines share one channel track, and each descent lands at the mirror point of the other. The lsb reset device sits beside the inverter, and top_lsb's line runs from it to its own descent 12 um right of top's.
- The channel of top_switch holds, from the PMOS side: vref, sample, vs, vss, top_lsb, vss, vcm, vss, top and ref, vss, rst_b, rst, vss. rst and rst_b are therefore an adjacent pair with vss between them and top or ref, every line that top and ref share a cell with has vss on each side, and sample and vs cross both halves alike.
- The switches sit in three rows below the buses: top_switch with d7 to d5, d4 with the sample unit's switch and d3, and d2 to d0 with the reference-plate drivers. The rows' thin vref, vdd, vss, sample and vs lines are joined at their left ends, and the plate lines of the two lower rows rise to the buses on metal5. Cr's plate line steps left in the gap above the bottom row and rises beside the middle row's decoupling. The PMOS band of every row is 8 um tall, the width of the plate up-driver.
- Every row carries a topmetal1 vref strap over its PMOS band and a topmetal1 vss strap over its rail. Each up-driver's source strip is widened and rises to the vref strap through a via stack, and the rail rises to the vss strap through a via stack beside each down-driver, under the reference-plate drivers and at the row's left end. Four topmetal2 lines join the vss straps (at both ends of the rows and under both arrays) and one joins the vref straps. The vref pin is labelled on that line where it crosses the middle row.
- The vref decoupling sits right of the middle row (eight PMOS of 9 fingers) and right of the bottom row (two PMOS of 12 fingers), every finger 4.2 um wide and 2 um long, with wells, sources and drains on vref and gates on vss. The devices face each other in pairs of rows whose gates meet on a vss bus in the gap between them. Every source and drain strip rises through a via stack to a topmetal1 plate over the block that joins the row's vref strap, and n-well tie columns stand at both ends of every device.
- The bridge is 5.725 um by 5.715 um, the size that scripts/bridge_size.py gives on the extraction, with no trim by hand. The script counts every capacitance from a bottom plate to top, ref and top_lsb, units and wiring alike, and the wiring between top_lsb and top.

scripts/coupling_table.py sums the extraction's wiring from every net to top, ref and top_lsb; its table for this drawing is in doc/design_notes.rst. layout/dac.py records the vref and vss wires and via stacks that it draws, and `layout/dac.py OUT.gds --paths` prints the resistance of every path from the vref pin to an up-driver or a decoupling strip and from a reference-plate driver to a down-driver, at the typical and high-end sheet and via resistances of the kit's extraction deck (layout/resistance.py). The bench ref_paths holds the worst of each at 10 ohm. `make thresholds_paths CORNER=typical` runs core_thresholds on a copy of the extracted core with those networks added as resistors (scripts/path_netlist.py), outside CI. signoff/dac.toml (kind analog) runs the kit's DRC and LVS on the drawn core, extracts its capacitance and holds the bridge error of the extraction to 0.05 LSB (dac_bridge). signoff/kolsar.toml simulates that extraction in place of the schematic in every bench. scripts/layout_rules.py measures the kit's rules LU.b and the wide-metal spacing rules on the GDS as well, and counts every via cut that does not lie wholly inside both of its metals, since the kit deck measures a cut's enclosure only from the cut's edges inside its metal; `make check` runs it.

## Model

model/kolsar_model.sv is a real-number SystemVerilog model of the converter around the unchanged rtl/sar_logic.sv. It samples vin when rst falls, less the drop that the input path's leakage makes while tracking, with the kT/C noise of top, top_lsb and ref, solves the charge equations of the three floating nodes at each trial code, and lets the comparator decide top against ref plus its offset and noise after its decision time. It runs in Icarus. Without a parameter file it is the ideal converter.

The model bench (scripts/model.py) sets the model up at the run's corner and mismatch sample:

- Every plate's capacitance comes from the cap_cmim instances of the extracted DAC that signoff hands the bench, at the corner's cap setting of the kit's models, with the extracted wiring folded onto the plates, onto the couplings between top, top_lsb and ref, or to ground. The device capacitance of the three nodes in the hold state comes from an AC run of the extracted core with the comparator.
- Each unit's mismatch is drawn from the run's seed by the law of the kit's capacitor mismatch library (subcircuit cap_cmim), 1% over the square root of the area in um2.
- The comparator's threshold, its decision time at a quarter-LSB residue and its noise estimate (.noise, input pairs and second stage) come from one short ngspice run of the schematic comparator through the same header, so they carry the same sample's transistor mismatch. The run holds its time step to 0.02 ns through every decision and bisects the threshold to 20 uV.
- The drop comes from an operating-point run of sample_switch and the extracted DAC core in the tracking state, fed through the benches' 1 kOhm source, at nine input levels from vss to vref. The model takes the plates' level below the source, weighed by their capacitance, as a cubic in vin, and the bench prints the input current's extremes (input_current_min_na, input_current_max_na).

It then converts a ramp of 70 samples a code from 2 LSB below zero to 2 LSB above full scale (code-density DNL and endpoint INL) and a coherent sine of 401 cycles in 4096 samples at -0.3 dBFS (SNDR and ENOB), and prints the offset and gain error as well. scripts/linearity.py holds the measurement, with its tests in tests/test_linearity.py. adc_dc (scripts/adc_dc.py) converts the 16 DC inputs with the transistor converter and then with the model at the same corner, without mismatch, and prints both code lists, the transistors' code error and the largest difference between the two.

The row dnl_nominal runs the model once a corner with nominal capacitors and comparator, with comparator noise and kT/C off, since the transistors are noiseless in a transient. Its ramp has 700 samples a code, so the code-density DNL reads the static DNL of the extracted array within 0.0015 LSB. The rows over 30 mismatch samples (dnl, inl, sndr) keep both noises and 70 samples a code. Code centres cannot show a disagreement under half an LSB, so core_thresholds (scripts/core_thresholds.py, with the staircase deck and its measurement in scripts/thresholds.py) holds the model to the transistors below that:

- Three staircase decks of the extracted core, run side by side, walk each conversion through its earlier trials at the real cycle timing to one of seven code states (trials 16, 32, 64, 128, 192, 240 and 254) and decide four residues around the trial level there. The time step is held to 20 ps through each deciding clk_cmp edge by breakpoints.
- The comparator's threshold in the core at each state is where the first stage's differential, read when its common mode passes vdd/2, is zero, bounded by the decisions. kick_spread is its spread over trials 16, 128, 240 and 254.
- The transition level at each major carry is T = vin + (r - theta)/a, from the residue r before the carry's decision, the in-core threshold theta and the top plate's attenuation a. The model gives its own as the input where its code reaches the carry in a staircase of 0.002 LSB, without mismatch or noise. model_transitions is the worst difference.
- The nominal model in core_thresholds and in adc_dc takes the comparator's threshold in the core in place of the comparator's own. A deck of the comparator on the extracted DAC core held at trial 128 (scripts/model.py, core_threshold) sets the residue through bench switches that open before the clk_cmp edge, and bisects the decision to 8 uV. core_thresholds runs it on the first thread that its staircases free, and adc_dc after its four decks.

## Logic

benches/kolsar_logic_tb.sv is a self-checking testbench around the model. It converts every code centre, 200 random inputs and both ends of the range, sleeps and wakes with en rising at many phases of clk, and drops en in every cycle of a conversion. It checks each code, each done, the sleep levels, the timing of sample, rst and clk_cmp against the cycle table, and the first sampling instant after a wake. benches/sar_logic_reset_tb.sv holds en low, raises it and counts every output bit that is unknown from the first clock edge on, on the RTL and on the synthesised netlist with the kit's cell models. scripts/logic_bench.py runs both in Icarus as the bench `logic`.

flow/run.py runs the stock OpenROAD flow of the PDK's platform on sar_logic with a 1 MHz clock to a routed block, then times the routed design with its extracted parasitics at the slow and the fast Liberty corner, one at a time, with a 5% derate. The SDC cuts en, which is synchronised inside, gives cmp its arrival after the falling edge and sets a clock gating check on the gate that forms clk_cmp. The block holds 160 cells on a die 122 um square.

## Planted faults

| Fault | Kind | Patch | Caught by |
|---|---|---|---|
| top_lsb_beside_ref | layout | a top_lsb line drawn beside ref's descent | bridge_error (signoff/dac.toml) |
| fast_leg_wrong_phase | circuit | vcm_gen's fast leg switched by the wrong phase | vcm_at_wake |
| bridge_one_unit | circuit, moves the model | the bridge drawn as one unit | dnl_nominal (the model's DNL with nominal devices) |
| done_after_wake | logic | result_valid left out of the clear | logic_failures |

## Power

Total power is measured at typical as the sum of two transistor runs at the same corner, because the converter with its gate-level logic stops in ngspice at a clock edge. The first run converts code 136 with the co-simulated logic and averages the current from vdd and from vref over two conversions at 100 kS/s, after one settling conversion. The logic's kit output buffers draw from their own supply, which is not counted. The second run is the synthesised logic on the kit's standard cells with a 2 fF wire estimate on every net, driven by the same clock instants with 0.5 ns edges, by the same enable and by the first run's comparator output, and loaded by copies of the core's input stages on their own supply. Its power, with what the clock and comparator sources deliver, is taken under trap and under gear (reltol=1e-4 and a 5 ns step), and the larger is added. Each logic run must return the first run's code.

Each analog block draws its vdd and vref through a zero-volt source of its own in the first run, so the power is split by block as well. The dac's draw from vref includes the leakage of its vref decoupling, about 0.03 uW at typical.

| Part | uW |
|---|---|
| Logic on kit cells, trap (gear: 0.982) | 0.992 |
| vcm_gen divider, from vref | 0.552 |
| Comparator | 0.346 |
| Plate drivers and top_switch, from vdd | 0.218 |
| Capacitor array, plate drivers and vref decoupling, from vref | 0.182 |
| Sample switch | 0.001 |
| vcm_gen, from vdd | 0.000 |
| Total | 2.292 |

The two logic runs go side by side, one ngspice thread each, after the core run. The figures are from the CI run of the results above.

## Corner crossings

The crossings below were run on the DAC core before it was balanced, before the plate up-driver grew to 8 um, the core took its vref decoupling and its vref and vss straps, and with dac_kick and dac_decide at trtol=1 rather than with the step held through each decision. They have not been run again on the core as it is now, and the new benches (core_thresholds, lsb_dip) have not been run at the crossings.

`make crossings` ran each block's shortest bench once at the crossings with the resized comparator, at the commit "Merge the comparator resized for its offset, and take the sndr and kick_decisions rows off the pending list" (`signoff sim signoff/crossings/kolsar.toml BENCH --corner C`, and signoff/crossings/dac.toml for dac_bridge). dac_kick and dac_decide were then run again at the commit "Record the operating point that failed at slow_cold", once their decks set trtol=1 (`signoff sim -j 3 signoff/crossings/kolsar.toml dac_kick dac_decide --corner ff_low_hot,slow_cold_bcs,fast_hot_wcs`), and their rows below are from that run. The crossings are ff at 1.08 V and 85 C with the passives at bcs (ff_low_hot), slow_cold with the passives at bcs (slow_cold_bcs) and fast_hot with the passives at wcs (fast_hot_wcs). The DAC core is its extraction.

| Bench | ff_low_hot | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|
| cmp_decide, worst decision time over 0.3 to 0.8 V | 1.33 ns | 2.23 ns | 0.97 ns |
| dac_decide, decide_ns | 1.35 ns | 2.23 ns | 1.07 ns |
| dac_kick, wrong decisions | 0 | 0 | 0 |
| dac_transfer, transition error / carry DNL | 0.12 / 0.06 LSB | 0.15 / 0.02 LSB | 0.14 / 0.03 LSB |
| dac_transfer, vs settling | 0.013 LSB | 0.003 LSB | 0.015 LSB |
| adc_sleep, sleep_ua | 0.186 | 0.0003 | 0.220 |
| vcm_wake, vcm against vref/2 | 6.1 mV | 5.9 mV | 5.5 mV |
| dac_bridge, bridge error | 0.011 LSB | 0.011 LSB | 0.007 LSB |

Every break-before-make gap of dac_transfer is positive at the crossings, and every latch sits at a rail in sleep. Every bench meets its bars at the three crossings. The one wrong quarter-LSB decision of kick_decisions is at fast_hot with the passives at typical, which CI runs.

## Notes

The comparator's offset is reported before any trim and is not bound. It moves the whole transfer, and the model's SNDR row needs it small enough that a sine at -0.3 dBFS does not clip, which is why the comparator's input pairs and second stage are sized by their mismatch (design notes, comparator offset and device area). Its noise is an estimate from .noise runs, since ngspice has no periodic noise analysis and its devices are silent in transient. Each input pair is held at the operating point of its integration phase and the second stage at its release point, the second stage's noise is referred to the input through the first stage's gain, and the two add in power. cmp_noise is written from the model's comparator deck by scripts/write_cmp_noise.py, so the figure it prints and the one the model adds to each decision come from one method (the datasheet gives it in full).

No feedback amplifier or self-biased block is present. The comparator is dynamic, vcm_gen is a switched resistor divider and every switch is driven from the logic, so no stability or start-up row applies.

signoff's table labels every row of signoff/kolsar.toml as met or missed "on the schematic", although each bench simulates the DAC core's extraction, as the "extracted by Magic" header of its cells.spice shows. The source column above follows the netlists that were simulated.

## CI

`.ci/run` installs Debian's python3-venv and make, checks that signoff, ngspice, Icarus Verilog, Yosys and OpenROAD are there, and runs `make check`, which makes the virtual environment from requirements.txt (numpy, pytest, klayout, matplotlib), builds everything, runs `make test` and the rule script, and runs the two sign-off configurations side by side. The run of the results above took 47 min 34 s of wall time on 8 cores (2854 s), against the 30 minutes that CI aims at, so CI misses that aim. In signoff/kolsar.toml the spec checks took 2630 s and the planted faults 178 s, and signoff/dac.toml finished within that time. The three longest runs were adc_dc at slow_cold (1343 s), adc_power at typical (1322 s) and adc_dc at typical (1271 s), each adc_dc four ngspice threads side by side with the nominal model's own runs beside them, and then adc_dc at fast_hot (1226 s). Each wall time was read from the run folder's first and last file.

signoff starts the benches in the order of the locked rows, eight at a time, so adc_power waits behind the 90 model samples of dnl, inl and sndr and starts 900 to 1310 s into the spec checks. Its core run and then its two logic runs take 750 to 1322 s, and that is the end of the spec checks. Five runs of `.ci/run` on the redrawn reference network gave the same figures in 28 min 40 s, 30 min 5 s, 31 min 36 s, 30 min 45 s and 32 min 25 s, and two on the datasheet change after it, which touched only comments and documents, gave them again in 34 min 0 s and 32 min 59 s. The spread of these seven is the machine's load, which reaches 17 to 23 threads on 8 cores while adc_dc and adc_wake run. On the machine of a new session, the run on the topvia2 fix, which moved one strap end of the drawing by 0.9 um, gave the same figures in 41 min 30 s, and the run of the results above, whose change drew the same shapes, gave them again in 47 min 34 s. There the four longest runs each took 17 to 31% longer than in the 32 min 59 s run, and then 10 to 22% longer again; no other job of ours ran beside them, and the machine's load was not recorded.

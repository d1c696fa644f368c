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
| dac | circuits/dac.spice, layout/dac.py | cdac, nine dac_switch, the reference-plate drivers and top_switch, drawn and extracted |
| vcm_gen | circuits/vcm_gen.spice | rhigh divider at vref/2 with 10 pF of MOS decoupling and a fast-start leg |
| comparator | circuits/comparator.spice | Double-tail dynamic comparator that ends its own integration once its SR latch holds the decision |
| kolsar_core | circuits/kolsar_core.spice | The analog top level |
| sar_logic | rtl/sar_logic.sv | Sequencer and successive-approximation register |

## Layout

The DAC core is drawn by layout/dac.py, a klayout.db script that places the kit's own PCells (cmim, nmos, pmos, ptap1, ntap1) and draws every wire itself. `make layout` writes build/layout/dac.gds, which is never committed, and doc/dac_layout.png is made from it by `make doc/dac_layout.png`.

![DAC core](doc/dac_layout.png)

- The array holds 50 units of 5.5 um on a 10 um pitch, inside a ring of 46 dummy units whose plates are tied to vss. The LSB side (four columns) sits left of the bridge column, and the MSB side (nine columns) right of it. The MSB units and Cr's 17 units share the MSB side in interleaved columns, with the MSB bits in a common-centroid pattern.
- Each column's top plates are joined by a topmetal2 strap. The straps of top_lsb, top and ref end on three bars above the array (top_lsb 15 um below top, ref 9 um above it) and drop to top_switch on topmetal2 lines 12 um apart in the order top_lsb, top, ref. Coupling from top_lsb to ref moves ref with the LSB code, and coupling from top_lsb to top adds to the bridge, so both are kept small (0.07 fF and 2.1 fF in the extraction).
- Every bottom plate drops through a via stack to a metal3 track under its own column. The tracks end on metal4 buses below the array, so no bottom-plate line runs under a top-plate strap.
- The switches sit in three rows below the buses: top_switch with d7 to d5, d4 with the sample unit's switch and d3, and d2 to d0 with the reference-plate drivers. The rows are joined at their left ends, and the plate lines of the two lower rows rise to the buses on metal5.
- The bridge is sized from the extraction by scripts/bridge_size.py, as Cb = (16 Cu + Cp)/15 less the wiring from top_lsb to top.

signoff/dac.toml (kind analog) runs the kit's DRC and LVS on the drawn core, extracts its capacitance and holds the bridge error of the extraction to 0.05 LSB (dac_bridge). signoff/kolsar.toml simulates that extraction in place of the schematic in every bench. scripts/layout_rules.py measures the kit's rules LU.b and the wide-metal spacing rules on the GDS as well, and `make check` runs it.

## Results

The figures below come from one `.ci/run` in a clean clone with an empty HOME, at the commit "Keep the comparator's en_bar inverter, drop the stretch row from the pending list and record the slow_cold margin" (2026-12-25). In every bench of signoff/kolsar.toml the DAC core is its capacitance-only extraction from the drawn layout, while the comparator, sample switch, vcm_gen and the logic's buffers are schematics. No figure comes from the model, which is not built yet.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| 16 DC inputs, worst code error (dc_codes, dc_codes_typical) | at most 1 LSB | 0 | 0 | 0 |
| First conversion after sleep, codes 19, 136, 253 (first_conversion) | at most 1 LSB | 0 | 0 | 0 |
| Quarter-LSB decision time (decide_slow_cold) | at most 10 ns | | 2.02 ns | |
| Total power at 100 kS/s (power_typical) | at most 5 uW | 2.15 uW | | |
| Sleep current of the analog blocks (sleep_current) | at most 1 uA | | | 0.190 uA |
| Bridge error of the drawn core (bridge_error, signoff/dac.toml) | at most 0.05 LSB | 0.001 | 0.007 | 0.011 |
| Wrong quarter-LSB decisions at trials 128 and 254 (kick_decisions) | 0 | 0 | **1** | 0 |
| vcm against vref/2 at the first sampling instant after a wake (vcm_at_wake) | at most 100 mV | 5.5 mV | 3.8 mV | 7.4 mV |
| vcm slew there (vcm_slew_at_wake) | at most 20 uV/ns | 0 | 0.1 | 0 |
| Comparator offset before trim, sigma of 30 samples (reported) | none | 8.6 mV | 8.2 mV | 8.5 mV |
| Comparator noise, estimate from .noise (reported) | none | 369 uV | 252 uV | 491 uV |
| DNL, INL, SNDR, model agreement | 0.5 LSB, 1 LSB, 46 dB, 1 LSB | not measured | | |

signoff/dac.toml passes the kit's DRC and LVS on the drawn core, whose area is 34,165 um2, and its planted layout fault is caught. signoff/kolsar.toml ends SIGNOFF OPEN: kick_decisions at slow_cold and the rows of the model, the logic bench and the flow are in `signoff/pending`. One of the 90 runs of cmp_offset (fast_hot, sample 16) stopped with a time step too small, so the reported offset at fast_hot is the sigma of 29 samples.

At slow_cold the quarter-LSB decision sits within about 10 uV of the comparator's threshold in the core. dac_decide decides its -0.39 mV input right, but dac_kick decides its -0.41 mV input at trial 128 as a 1. The design notes hold the attempts made on it. The same runs print the figures the design review asked for. top_lsb stays within -0.33 and 0.80 V in adc_dc, where the negative extreme is a dip of a few nanoseconds right after sampling ends (held levels stay within -0.03 and 0.88 V in dac_transfer), and vcm sits within 7.4 mV of vref/2 at each first sampling instant.

### Power

Total power is measured at typical as the sum of two transistor runs at the same corner, because the converter with its gate-level logic stops in ngspice at a clock edge. The first run converts code 136 with the co-simulated logic and averages the current from vdd and from vref over two conversions at 100 kS/s, after one settling conversion. The logic's kit output buffers draw from their own supply, which is not counted. The second run is the synthesised logic on the kit's standard cells with a 2 fF wire estimate on every net, driven by the same clock instants with 0.5 ns edges, by the same enable and by the first run's comparator output, and loaded by copies of the core's input stages on their own supply. Its power, with what the clock and comparator sources deliver, is taken under trap and under gear (reltol=1e-4 and a 5 ns step), and the larger is added. Each logic run must return the first run's code.

| Part | uW |
|---|---|
| Core from vdd | 0.456 |
| vref (mostly the vcm_gen divider) | 0.697 |
| Logic, trap (gear: 0.982) | 0.992 |
| Total | 2.145 |

### Corner crossings

`make crossings` ran each block's shortest bench once at the crossings, at the commit "Run dac_kick at the corner crossings too" (`signoff sim signoff/crossings/kolsar.toml BENCH --corner C`, and signoff/crossings/dac.toml for dac_bridge). The crossings are ff at 1.08 V and 85 C with the passives at bcs (ff_low_hot), slow_cold with the passives at bcs (slow_cold_bcs) and fast_hot with the passives at wcs (fast_hot_wcs). The DAC core is its extraction.

| Bench | ff_low_hot | slow_cold_bcs | fast_hot_wcs |
|---|---|---|---|
| cmp_decide, worst decision time over 0.3 to 0.8 V | 1.08 ns | 1.99 ns | 0.79 ns |
| dac_decide, decide_ns | 0.99 ns | 1.83 ns | 0.79 ns |
| dac_kick, wrong decisions | 0 | **1** | **2** |
| dac_transfer, transition error / carry DNL | 0.12 / 0.06 LSB | 0.15 / 0.02 LSB | 0.14 / 0.03 LSB |
| dac_transfer, vs settling | 0.013 LSB | 0.003 LSB | 0.015 LSB |
| adc_sleep, sleep_ua | 0.164 | 0.0003 | 0.190 |
| vcm_wake, vcm against vref/2 | 6.1 mV | 5.9 mV | 5.5 mV |
| dac_bridge, bridge error | 0.011 LSB | 0.011 LSB | 0.007 LSB |

Every break-before-make gap of dac_transfer is positive at the crossings, and every latch sits at a rail in sleep. dac_kick misses at slow_cold_bcs and fast_hot_wcs, which is the open kick_decisions fault and stands in `signoff/pending`.

## Use

`make build` compiles the logic, writes its gate-level netlist and draws the DAC core. `make sim` converts the 16 DC inputs at the typical corner and prints the codes. `make rules` runs scripts/layout_rules.py on the drawn core. `make check` is the test command: it builds everything from source, runs the project's own tests and the rule script, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. CI runs it through `.ci/run`. `make crossings` runs the shortest bench of each block at the corner crossings, outside CI.

The project needs `signoff`, the sign-off command of this machine, together with ngspice (with XSPICE d_cosim), Icarus Verilog, Yosys, KLayout's Python module (`$PYTHON_EXE`, by default /opt/eda/bin/python3, for the layout script) and the IHP SG13G2 PDK under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in `signoff/pending`, which CI prints.

## Notes

The comparator's offset is reported before any trim and is not bound. Its noise is an estimate from a .noise run of each input pair held at the operating point of its integration phase, with the decision-done latch held open, since ngspice has no periodic noise analysis and its devices are silent in transient. At typical it is 369 uV, above the 0.3 mV of the plan's SNDR budget.

No feedback amplifier or self-biased block is present. The comparator is dynamic, vcm_gen is a switched resistor divider and every switch is driven from the logic, so no stability or start-up row applies.

## CI

`.ci/run` installs Debian's python3-venv and make, makes a virtual environment with the packages of requirements.txt (numpy, pytest, klayout), and runs `make check`. The run of the results above took 21 min 52 s of wall time on 8 cores. The three longest simulations were adc_dc at slow_cold (about 1180 s), adc_power at typical (about 1030 s) and adc_dc at typical (about 1010 s), each on one thread.

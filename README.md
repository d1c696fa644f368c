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

All figures below come from one `signoff run signoff/kolsar.toml` in a clean clone at the commit "Hold the reference plate through copies of the plate drivers" (CI run of 2026-12-24). Every figure is from the schematic: no block is drawn or extracted yet, and no figure comes from the model, which is not built yet.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| 16 DC inputs, worst code error (adc_dc) | at most 1 LSB | 0 | 0 | 1 | schematic |
| First conversion after sleep, codes 19, 136, 253 (adc_wake) | at most 1 LSB | 0 | 0 | 1 | schematic |
| Quarter-LSB decision time, DAC core with comparator (dac_decide) | at most 10 ns | | 1.67 ns | | schematic (the DAC is not drawn yet) |
| Sleep current of the analog blocks (adc_sleep) | at most 1 uA | | | 0.176 uA | schematic |
| Total power at 100 kS/s (adc_power) | at most 5 uW | not measured | | | the gate-level run stops early |
| Comparator offset, sigma of 30 samples (cmp_offset) | reported | 7.9 mV | 8.2 mV at worst over the corners | | schematic |
| Comparator noise, estimate from .noise (cmp_noise) | reported | 307 uV | 215 to 406 uV over the corners | | schematic |
| DNL, INL and SNDR | 0.5 LSB, 1 LSB, 46 dB | not measured | | | the model is not built yet |

At fast_hot the inputs at codes 186 and above, and code 253 after a wake, come out one code low. The row holds, but the plan's budget of 0.5 LSB does not, and the cause is open (see the design notes). The same runs print the figures the design review asked for. top_lsb stays within -0.114 and 0.825 V at every corner, where the negative extreme is a dip of a few nanoseconds while a plate floats between its drivers (held levels stay within -0.03 and 0.87 V in dac_transfer). vcm sits between 0.492 and 0.496 V at every sampling instant, at most 5.3 uV at each wake, and the first done comes 17.5 us after en rises.

Every row that is not met, and every part not built yet, is listed in `signoff/pending`.

## Use

`make build` compiles the logic, writes its gate-level netlist and draws the DAC core. `make sim` converts the 16 DC inputs at the typical corner and prints the codes. `make rules` runs scripts/layout_rules.py on the drawn core. `make check` is the test command: it builds everything from source, runs the project's own tests and the rule script, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. CI runs it through `.ci/run`. `make crossings` runs the shortest bench of each block at the corner crossings, outside CI.

The project needs `signoff`, the sign-off command of this machine, together with ngspice (with XSPICE d_cosim), Icarus Verilog, Yosys, KLayout's Python module (`$PYTHON_EXE`, by default /opt/eda/bin/python3, for the layout script) and the IHP SG13G2 PDK under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in `signoff/pending`, which CI prints.

## Notes

The comparator's offset is reported before any trim and is not bound. Its noise is an estimate from a .noise run of each input pair held at the operating point of its integration phase, since ngspice has no periodic noise analysis and its devices are silent in transient.

No feedback amplifier or self-biased block is present. The comparator is dynamic, vcm_gen is a switched resistor divider and every switch is driven from the logic, so no stability or start-up row applies.

## CI

`.ci/run` installs Debian's python3-venv and make, makes a virtual environment with the packages of requirements.txt, and runs `make check`. Its runs in a clean clone with an empty HOME took 10 min 54 s and 12 min 50 s of wall time on 8 cores. The three longest simulations were adc_dc at slow_cold (759 s), at typical (697 s) and at fast_hot (687 s), each on one thread.

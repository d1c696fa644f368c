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
| dac_switch | circuits/dac_switch.spice | Drives one bottom plate to vs, vref or vss |
| cdac | circuits/cdac.spice | Split capacitor array, bridge Cb and reference capacitor Cr, whose bottom plate br is held by copies of the plate drivers |
| top_switch | circuits/top_switch.spice | Resets top and ref to vcm and top_lsb to vss |
| dac | circuits/dac.spice | cdac, nine dac_switch and top_switch |
| vcm_gen | circuits/vcm_gen.spice | rhigh divider at vref/2 with 10 pF of MOS decoupling and a fast-start leg |
| comparator | circuits/comparator.spice | Double-tail dynamic comparator with an SR latch |
| kolsar_core | circuits/kolsar_core.spice | The analog top level |
| sar_logic | rtl/sar_logic.sv | Sequencer and successive-approximation register |

## Results

RESULTS_TABLE

## Use

`make sim` builds the logic and converts the 16 DC inputs at the typical corner, printing the codes. `make check` is the test command: it builds everything from source, runs the project's own tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. CI runs it through `.ci/run`.

The project needs `signoff`, the sign-off command of this machine, together with ngspice (with XSPICE d_cosim), Icarus Verilog, Yosys and the IHP SG13G2 PDK under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed in `signoff/pending`, which CI prints.

## Notes

The comparator's offset is reported before any trim and is not bound. Its noise is an estimate from a .noise run of each input pair held at the operating point of its integration phase, since ngspice has no periodic noise analysis and its devices are silent in transient.

No feedback amplifier or self-biased block is present. The comparator is dynamic, vcm_gen is a switched resistor divider and every switch is driven from the logic, so no stability or start-up row applies.

CI_TIMES

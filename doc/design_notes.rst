Design notes
============

Each entry is a design failure met while building the converter, with its cause and its fix.

vcm held up in sleep by decoupling leakage
------------------------------------------

The first vcm_gen decoupled vcm with PMOS gates whose sources sat at vdd, because a PMOS stays inverted at a vcm of 0.5 V at slow_cold. In sleep, with the divider cut, the gate leakage of the 800 um2 of thin oxide held vcm at 0.13 V at fast_hot instead of letting it fall to vss, so about 0.24 uA flowed from vdd through the gates and the lower leg of the divider. An AC run of single devices showed that an NMOS with its gate at vcm and its channel at vss still gives 11 fF/um2 at 0.5 V at slow_cold and 8.2 fF/um2 at 0.3 V, so the decoupling is now ten NMOS gates of 10 um by 10 um. They are unbiased in sleep and leak nothing there. A small NMOS also pulls vcm to vss while en is low, so every wake starts from the level of a long sleep.

Transmission gates at mid-rail at slow_cold
-------------------------------------------

The review left open whether the transmission gates conduct at mid-rail at 1.08 V and -40 C. At minimum length they barely do: a 1 um by 0.13 um gate measured 69 kOhm at 0.5 V in an operating-point sweep at slow_cold. The same width to length ratio at 0.26 um conducts several times better in this kit, so the input gate and the pass gates of dac_switch use 0.26 um. The worst resistances at slow_cold are then 6.5 kOhm for the input gate near 0.6 V and 14.7 kOhm for the dac_switch pass gate. The top and ref reset gates keep a minimum-length NMOS, because longer NMOS devices leak several times more at fast_hot, and reach 62 to 84 kOhm at 0.5 to 0.55 V, which still settles top within the 1.5 us of tracking.

Break-before-make overlap in dac_switch at fast_hot
---------------------------------------------------

The first dac_switch let its drivers and its pass gate overlap by 20 ps and 7 ps at fast_hot when sample fell with a bit change. The feedback inverters that lock the paths out of each other were made weak on the edge that releases the other path, and dac_transfer now prints the gaps. All are positive at the three corners, the smallest being 31 ps at fast_hot.

Comparator input pair at 0.3 V and slow_cold
--------------------------------------------

A double-tail comparator with an NMOS input pair alone hardly conducts at a 0.3 V common mode at slow_cold (0.33 nA/um), and a PMOS pair alone fails at 0.8 V. The first stage now has both pairs. The PMOS pair's intermediate nodes drive small NMOS devices that discharge the NMOS pair's nodes, so both pairs push the same way. cmp_decide shows 1.9 ns at slow_cold at 0.3 V and 0.8 V.

Unknown logic outputs at time zero in co-simulation
---------------------------------------------------

With en low from time zero, the bridge to Icarus delivers no falling edge of en, so a clear written only as an asynchronous reset never acted and the registers stayed unknown. Every output of sar_logic is now gated by en in combinational logic, which defines the outputs from time zero, and the registers clear at the first rising clock edge while en is low. Every deck therefore holds en low across at least one rising clock edge at its start.

Tie cell in the gate-level netlist
----------------------------------

The first gate-level netlist fed the en synchroniser from a sg13g2_tiehi cell. Five ngspice runs stopped with a time step too small at a clock edge, under four sets of options. The synchroniser's first stage now samples en itself, the tie cell is gone, and the run completed. This rests on one passing run.

Comparator kickback through the DAC drivers
-------------------------------------------

The first converter run at typical gave every one of the 16 codes one LSB low but code 19. The residues at the comparator were right, and the comparator decided -1.9 mV as a 1. At the clock edge the comparator's tails kick both inputs by about 8 mV in common mode. ref took this straight into Cr, which was tied to vss, while top takes it through the bottom plates, whose drivers (a 1 um PMOS and a 0.5 um NMOS) let the 8 Cu plate follow for a nanosecond or two. For that time top moved about 2 mV more than ref, right while the first stage integrated.

The drivers were made 4 um and 2 um first. That brought the differential kick 1 ns after the edge to 0.1 to 0.5 mV at typical, in a run of a single conversion of a 2.5 LSB input, and the 16 codes at typical and slow_cold came out right. At fast_hot the comparator decides within about half a nanosecond, and the codes from 102 up were still one low, with 1.1 mV of differential kick 0.3 ns after the edge on a 102.5 LSB input. An 8 um PMOS driver changed little. Cr's bottom plate now sits on its own node, held at vss by three NMOS devices the size of a plate's NMOS driver, so ref sees the kick through the same kind of impedance as top. The differential kick at fast_hot fell to 0.2 mV, and that conversion came out right.

Gate-level power run stops at a clock edge
------------------------------------------

adc_power runs the core with the logic as the kit's standard cells from the synthesised netlist. Every run so far stopped with a time step too small, always within a nanosecond of a clock edge, between 4.5 us and 28.5 us, naming the node clk or vref. These were tried at typical, each in one run: the configured gear method with reltol=1e-4, trap, maxord=1, rshunt=1e12, rshunt=1e9 with gmin=1e-10, reltol=1e-3, a 1 ns and a 10 ns maximum step, tighter abstol and chgtol, trtol of 20 and of 1, KLU, uic, 1 pF on the clk and vref pins, a 20 fF wire on clk with and without a clock buffer cell, and the kit's buffers on every logic output. trtol=1, which ngspice sets by itself when XSPICE devices are present, got furthest. The same core with the co-simulated logic runs to the end at every corner, and the gate-level logic alone ran once with a stand-in comparator. The cause is not found, so power_typical is open.

High inputs one code low at fast_hot
------------------------------------

With the reference plate fix, adc_dc at fast_hot still reads the inputs at codes 186 and 203 (and above) one code low, and adc_wake reads code 253 as 252. Typical and slow_cold read every input right. The error grows with the input, which points at leakage while top sits far below vcm in the first trials. The top and ref reset NMOS devices at half width (before the reference plate fix) and as stacks of two (after it) were each tried in one run at fast_hot and left those codes unchanged, so neither was kept. The dc_codes and first_conversion rows, at most 1 LSB, are met at fast_hot, but the plan's budget of 0.5 LSB is not, and the cause is open.

Comparator kick and top leakage near full scale at fast_hot
-----------------------------------------------------------

After the reference plate fix, adc_dc at fast_hot still read the inputs at codes 186 and above one code low, and typical read 3 of 16 inputs at code edges one low. We split the fault with a short testbench of the DAC core and comparator (dac_kick), which decides residues of plus and minus a quarter LSB at trial 128 and at trial 254 after a full walk of 1 us trials. On the first converter at fast_hot the top minus ref error before each decision fell from 0.9 mV at trial 128 to 0.3 mV at trial 254 in that walk, and the comparator still decided wrongly at quarter-LSB residues in both code states. There were two causes:

- Static. With top near vss in the first trials of an input near vref, about 1 nA flows into top: the gate current of the input PMOS pair while it integrates with its tail at vdd (0.9 nA at top = 0 in a DC run at fast_hot, against 0.17 nA at 0.5 V), and the subthreshold current of the top reset NMOS from vcm (1 nA at top = 0, 0.1 nA at 0.1 V). The comparator kept its first stage on for the whole 500 ns clk phase, so the pair leaked for most of the conversion. Stacking the reset NMOS alone, and a clk phase of 20 ns alone, took 0.26 mV and 0.65 mV off the error before the last decision. Neither change by itself was enough, which is why the stacked NMOS tried before left the codes unchanged.
- Dynamic. At each clk edge the first stage lifted top and ref by about 13 mV at fast_hot, mostly from the turn-on of the 6 um PMOS pair. top and ref take this through different impedances (plates behind their PMOS or NMOS drivers and the vref pin against Cr behind its NMOS copies), so during the 0.4 ns of integration top moved 1 to 3.5 mV more than ref at trial 254 and 0.5 to 2 mV more at trial 128.

The fix is in the comparator and the reset switches:

- The comparator ends its own integration. An AOI gate sees when the SR latch agrees with the second stage, and done_b then holds both stages in reset until clk falls. The first stage is now on for 2.5 to 5 ns a decision instead of 500 ns.
- The latch outputs drive the SR latch (now NAND-based, cleared by en) through two equal inverters. The NOR latch loaded latch_p and latch_n differently depending on the held decision, which showed up as decisions that depended on the one before.
- The input PMOS pair is 3 um wide instead of 6 um, so its turn-on kick roughly offsets that of the NMOS pair.
- Each reset NMOS of top and ref is a stack of two minimum-length devices. No port of any block changed.

Attempts, each on the schematic with the dac_kick conversions run directly by ngspice in a scratch folder (decisions of plus and minus 0.9 mV at the top plate, ten conversions at trials 128 and 254):

- A rhigh resistor in each tail (about 23 kOhm) slowed integration to 2 ns at fast_hot and cut the mean differential kick to 0.16 mV there, but degenerated the pairs. cmp_decide at slow_cold rose to 9.4 ns at 0.3 V common mode, and at typical 3 of 10 quarter-LSB decisions came out wrong while fn_p and fn_n had already split the right way.
- A fixed 20 to 80 ns reset window from a starved inverter chain cut the leakage, but its slow edge let ngspice flip the held latch between steps, so the window now comes from the decision itself.
- With the resistor in the PMOS tail alone, fast_hot and typical decided every quarter-LSB residue right, and slow_cold missed 3 of 10 with an inverted response to inputs of 0.25 mV at a common mode of 0.52 V.

Runs on the schematic after the fix, each one bench at one corner with `signoff sim`:

=============================================  =======  =========  ========
Bench and figure                               typical  slow_cold  fast_hot
=============================================  =======  =========  ========
adc_dc, code_error_lsb                         0        0          0
adc_wake, code_error_lsb                       0        0          0
dac_kick, kick_errors                          0        0          1
dac_kick, kick_lsb (mean over the first ns)    0.045    0.012      0.116
cmp_decide, decide_ns                                   2.16
cmp_noise, noise_uv                            369      not valid
adc_sleep, sleep_ua                                                0.191
=============================================  =======  =========  ========

Still open:

- dac_kick at fast_hot decides the quarter-LSB residue below trial 254 after the walk wrongly. Its residue is -0.52 mV against an ideal -0.88 mV, so 0.36 mV of static error remains, and the kick adds 0.45 mV in the same direction.
- dac_decide at slow_cold decided the -0.9 mV residue at trial 128 as a 1, so decide_slow_cold gave no value. The same residue was decided wrongly in 1 or 2 of 10 slow_cold decisions with every comparator variant tried, the first converter's included, while the comparator alone decides 0.25 mV right at slow_cold.
- cmp_noise holds the first stage at its integration point in an operating point with clk high. The decision-done gate now resets the comparator in that operating point, and the estimate at slow_cold (2.7e7 uV) is not valid. The bench must hold done_b high.

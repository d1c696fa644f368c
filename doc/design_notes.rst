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

Superseded: power_typical is now measured as the sum of two transistor runs at typical, the converter with co-simulated logic and the gate-level logic alone, and is met (see the README's power section).

High inputs one code low at fast_hot
------------------------------------

With the reference plate fix, adc_dc at fast_hot still reads the inputs at codes 186 and 203 (and above) one code low, and adc_wake reads code 253 as 252. Typical and slow_cold read every input right. The error grows with the input, which points at leakage while top sits far below vcm in the first trials. The top and ref reset NMOS devices at half width (before the reference plate fix) and as stacks of two (after it) were each tried in one run at fast_hot and left those codes unchanged, so neither was kept then. The cause was found later and is in the note on the comparator kick and top leakage below. The stacked devices are now kept together with the comparator change.

Bridge weight on the first extraction
-------------------------------------

The first drawing of the core brought the three top-plate nets down to top_switch on neighbouring topmetal2 lines 5 um apart, with top between top_lsb and ref. dac_bridge on its extraction read the LSB array 2.1 LSB heavy at typical. The extraction held 9.7 fF from top_lsb to top, most of it along those lines, and that wiring sits in parallel with the bridge, 20% of it. Putting ref between them moved the error to -2.6 LSB, because 8.7 fF from top_lsb to ref then moved ref with the LSB code. The lines are now 12 um apart in the order top_lsb, top, ref, and top_lsb's track in top_switch sits five tracks from ref's. The extraction then holds 3.5 fF to top, 0.08 fF to ref and 37.2 fF of other wiring on top_lsb (Cp). scripts/bridge_size.py takes these from the extracted netlist and gives a bridge of 48.3 fF. Since Cp does not follow the MIM corners, the error moves by 0.06 LSB between the wcs and bcs caps, and one side of the bridge is 10 nm short of the square to centre it.

Superseded: the figures above are those of the first extraction. The bridge is now the size that scripts/bridge_size.py gives, with no hand trim, on the balanced drawing (see Couplings of the drawn core to top and ref).

The first dac_bridge deck also misled twice. It reset the array with LSB plates high, so top_lsb fell below vss and its reset NMOS conducted, and it scaled the LSB from a large code, where the comparator's input capacitance differs. It now resets at code 16 with the LSB plates low and compares codes 0, 15 and 16 within 16 LSB of vcm. The schematic then reads the bridge error that the capacitor values predict (-0.31 LSB for a bridge sized for 37 fF of Cp on a schematic that has none).

Gate-level logic and slow clock edges
-------------------------------------

Before looking at the simulator again we checked that the stop is no race in the DAC. With gate-level logic, sample and the trial bits reach a dac_switch through different gates, so they arrive skewed. A testbench drove nine MSB and nine LSB dac_switch cells, each on an 8 Cu plate, with bit skewed from sample by -200 to +200 ps in 50 ps steps (0.2 ns edges), on both the sample-falls-bit-rises and the sample-rises-bit-falls edges. At every corner no two of the pass gate, up and down drivers were on together at any skew, the plate floated for at most 0.72 ns in all (slow_cold), it stayed within 12 mV of the rails, and the charge from vref did not change with the skew. The switch's own break-before-make delay is longer than 200 ps, so the skew never reaches the plate, and dac_switch was left as it is. The testbench was not kept.

We then ran the gate-level logic alone at typical over 20 us, with its outputs loaded by copies of the core's input stages and a toggling cmp:

- Under gear with reltol=1e-4 and the bench's 2 ns clock edges it stopped at the first clock edge after en (2.50095 us), as before.
- With a 2 fF wire estimate on every net of the netlist it ran further and stopped at 11.50095 us, again 0.95 ns into a rising clock edge. The wire estimates are kept in the power testbench, but they are not the cause.
- 26 kit flip-flops alone on one clock through 100 Ohm, with the same 2 ns edges, ran 20 us under gear with reltol=1e-4, so the flip-flops alone are not the cause either.

Every stop falls within about a nanosecond of a clock edge, while clk passes mid-supply, and the node that ngspice names (clk, vref, or a bench node) is not the one at fault. With the wire estimates and the input stage loads, trap with reltol=1e-3 and 2 ns edges also stopped (16.0 us), and so did gear with reltol=1e-3 (8.5 us). With 0.5 ns clock edges and a 5 ns maximum step, every setting tried ran to the end. Gear with reltol=1e-4 ran 20 us (0.98 uW from 10 to 20 us), and gear with reltol=1e-3 and trap with reltol=1e-4 ran 40 us (1.02 and 1.01 uW from 20 to 40 us). The 40% spread recorded earlier was between trap with reltol=1e-3 at 2 ns edges and gear at 0.5 ns edges. Fast edges make the stop rarer but do not remove it: in the power testbench, gear with reltol=1e-4 and a 20 ns maximum step instead of 5 ns stopped at 39.50 us, again at a clock edge. The cause inside the simulator is not found, and any change to the logic testbench must be rerun under both of its settings.

adc_power therefore sums two transistor runs at one corner. The converter with co-simulated logic gives the power of the analog blocks from vdd and vref, with the logic's kit output buffers on their own supply. The gate-level logic alone, clocked with 0.5 ns edges that cross mid-supply at the converter run's instants, replays the converter run's comparator output and drives copies of the core's input stages. Its power is taken under two settings, trap and gear, each with reltol=1e-4 and a 5 ns maximum step, and the larger is used. Each setting must give the converter run's code, or the bench fails.

At typical, `signoff sim` of adc_power on the schematic gave 2.05 uW in all, made of 0.34 uW from vdd in the core, 0.66 uW from vref (mostly the vcm_gen divider) and 1.05 uW of logic under trap with reltol=1e-3 and a 20 ns maximum step (0.98 uW under gear). The logic's output buffers in the converter run drew 0.05 uW, which is not added. The run took 12 minutes on one thread.

On the extracted core the same bench failed, because the gate-level logic under that trap setting gave code 128 for the converter's 136. Its waveforms showed sample and rst rising at 34.5 us, in the middle of a conversion, while the clock passed an edge, so the logic had stepped a state too far. Nothing in the replayed comparator output had changed but a few picoseconds of its edges. The trap setting now uses reltol=1e-4 and a 5 ns step, which ran 40 us without a stop before, and adc_power on the extracted core then gave 2.16 uW (0.47 uW from vdd in the core, 0.70 uW from vref, 0.99 uW of logic under trap and 0.98 uW under gear).

Quarter-LSB decision and sleep figure at the corner crossings
-------------------------------------------------------------

The shortest bench of each block was run once at the three corner crossings with ``make crossings``. dac_decide failed at fast_hot_wcs (ff, 1.32 V, 85 C, passives at wcs). The input a quarter LSB above the first trial level left -0.34 mV between top and ref at the clock edge and was decided as a 1, so cmp never fell and the run has no decision time. dac_decide at fast_hot fails in the same way (-0.24 mV decided as a 1), while ff_low_hot, at 1.08 V, decides the same input right in 0.88 ns. This is the comparator's kickback on the extracted core, an open fault, and no circuit was changed for it here.

adc_sleep at slow_cold_bcs printed 0.00026 uA, and signoff set the figure aside as one that seems to lack its unit prefix, because it sits far below the 1 uA limit. The latches were at their rails and the figure is the leakage at -40 C. The bench entry needs ``as_printed = ["sleep_ua"]`` before that crossing can pass.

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
- cmp_noise holds the first stage at its integration point in an operating point with clk high. The decision-done gate now resets the comparator in that operating point, and the estimate at slow_cold (2.7e7 uV) is not valid. The bench now holds done_b high as well, and reads 369, 252 and 491 uV at typical, slow_cold and fast_hot.

Quarter-LSB decisions on the drawn core
---------------------------------------

On the extracted core with the comparator above, adc_dc read all 16 code centres exactly at typical, slow_cold and fast_hot, and dac_decide at slow_cold decided both quarter-LSB inputs in 2.02 ns. dac_kick still decides one residue wrongly at slow_cold, the input a quarter LSB above trial 128, which leaves -0.41 mV between top and ref before the edge and is decided as a 1. Typical and fast_hot have no wrong decision (kick_lsb 0.041 and 0.097).

The residue pairs of the extraction are centred near +0.4 mV rather than on zero, which uses up half of the quarter-LSB margin. The first drawing coupled rst 0.78 fF to ref and 0.23 fF to top in top_switch, where ref's track ran beside rst over the whole cell and the top-plate lines landed on the tracks over the rst inverter. These attempts were made on the drawn core, each with `signoff sim` at slow_cold:

- The top-plate lines now land left of the devices, top_lsb's track stops short of them, and rst no longer crosses top or ref. The extraction then holds 0.19 fF from rst to top and 0.43 fF to ref, with top_lsb to ref at 0.07 fF. dac_decide decided both inputs (+1.28 and -0.39 mV) and dac_kick kept its one wrong decision. This layout is the one drawn.
- rst_b beside rst below top and ref, so that their opposite edges reach both alike, centred the pair (+0.82 and -0.84 mV in dac_decide), yet the -0.84 mV input was then decided as a 1, and dac_decide gave no figure. The layout was taken back.
- A decision-done gate that also waits for the losing latch node to fall changed nothing in that case, so it was not kept.
- Cr's plate held by two NMOS copies instead of three, and by one, let dac_decide decide both inputs (2.11 and 2.40 ns), but dac_kick at slow_cold then made two wrong decisions instead of one, so three were kept.

The decision at slow_cold sits within about 10 uV of the comparator's threshold in the core. A CI run in which the comparator's unused en_bar inverter had been removed decided dac_decide's -0.39 mV input as a 1, and decide_slow_cold gave no figure, while the same run with the inverter in place decides it in 2.02 ns. The inverter is therefore kept, and the margin of this row is not yet what a design review would want.

The comparator's threshold on the drawn core at slow_cold therefore moves with the layout by more than the residue's centre does, and its cause is not found. A kick averaged over the first 0.5 ns reads under 0.08 mV at slow_cold, while the integration there lasts 2 to 3 ns. The kick_decisions row stayed open at slow_cold with one wrong decision in sixteen. The note on quarter-LSB decisions and the transient time step below shows that this decision was set by the simulator's step.

Gate-level reset run a cycle off the RTL
----------------------------------------

The first reset test raised en for its second wake exactly on a rising clk edge. Icarus then ordered the edge and en one way for the RTL and the other way for the gate-level netlist, and after that wake the gate-level outputs ran one cycle behind the RTL's. Neither order is wrong for an en that meets the edge at the same instant, so the test now raises en 250 ns after the edge. The logic bench also compares a signature of the outputs of the two runs, sampled 1 ns after every clk edge, and fails when they differ, so a gate-level run that no longer follows the RTL is not counted as a pass.

Model noise at code edges
-------------------------

Without a parameter file the model still adds the kT/C noise of top, top_lsb and ref at 300 K, so it is not exactly the ideal converter. In a run of the logic testbench with 5000 random inputs spread over whole codes (not kept), 23 inputs converted to the code beside their own, all within 0.07 LSB of a code edge. The random inputs of the bench now keep 0.2 LSB from an edge, and the code centres are not affected. The model's default temperature was then set to zero, so that without a parameter file it adds no noise and is the ideal converter.

Register left out of the clear in RTL simulation
------------------------------------------------

Leaving result_valid out of the asynchronous clear of sar_logic (the planted logic fault) does not show in the reset test on the RTL. At the first clock edge awake is still unknown, and Icarus takes the else branch of ``if (!awake)``, which clears result_valid by chance. The synthesised netlist has no reset on that flip-flop, and done is unknown after the first wake there, so the reset test runs both netlists. On the RTL the logic bench catches the fault after a sleep that begins in cycle 0 while done is high, because done then rises again at the next wake for the cleared register.

Race at the clk_cmp gate in the stock flow
------------------------------------------

clk_cmp is formed in one AND gate from the inverted clock, en and the output of the tracking register. In the first run of the stock flow (flow/run.py) nothing timed that gate. OpenSTA inferred no clock gating check on it, probably because clk_cmp feeds a port and no register, so the gate was timed only as a path to the port. When tracking falls at the rising edge that starts cycle 2, the gate's enable must rise after its clock input has fallen, or clk_cmp pulses briefly and fires the comparator. A data check set by hand on that run's routed design, with the flow's SPEF and the 5% derate, gave 0.045 ns of margin at the fast Liberty corner and 0.175 ns at the slow one.

The SDC now finds the gate that drives the clk_cmp port and sets the check on its pins, so the flow's hold repair sees it. The repair inserted a hold buffer in front of the gate, and the margin on the routed design is now 0.286 ns at the fast corner and 0.735 ns at the slow one. The SDC stops with an error if the gate is not an AND with exactly one clock input, because the check would then guard the wrong edges.

Time step and the comparator threshold in the model
---------------------------------------------------

The first comparator deck of the model bench (`signoff sim` at typical with no mismatch, schematic comparator) found the nominal comparator's threshold at -0.94 mV, while cmp_offset reads -0.05 mV in the same setting. A bisection with the same deck and finer steps showed that the figure was the simulator's. With a 100 ps clock edge and a 200 ps maximum step the threshold sat at +0.89 or -0.92 mV depending on small changes of the deck, and at 50 ps and 10 ps it sat within 0.02 mV of zero. The comparator deck in scripts/model.py now holds the step to 50 ps through the decision. The transistor benches leave the step to the truncation-error control, and we did not check whether their thresholds move in the same way.

Operating point of the held DAC at slow_cold
--------------------------------------------

The model bench reads the device capacitance of top, top_lsb and ref from an AC run of the extracted DAC core and the comparator, held at one trial code. At slow_cold the operating point fell back to a transient in 14 of the 15 samples run with that deck and took about 9 s, and in 2 of them the fallback stopped with a time step too small, so those runs gave no figures. The nodes between off devices (the reset stacks and the series devices of the plate drivers) leak almost nothing at -40 C, and the comparator's SR latch has two states while en is high. The deck now holds en low, which clears the latch and leaves the input devices as they are in reset, and gives every node 1 TOhm to ground (rshunt). The operating point then converges by gmin stepping in about 2 s, and the capacitances moved by less than 0.1 fF.

PMOS pair integration time at slow_cold
---------------------------------------

The noise estimate takes each input pair's integration time from the clock edge to its intermediate nodes at mid-supply. At slow_cold, with the inputs at 0.5 V, the NMOS pair decides before the PMOS pair's nodes get there, so that measurement failed and the PMOS pair's .noise run had no bandwidth. A pair whose nodes stay short of mid-supply now integrates until the decision (1.46 ns at slow_cold), which gives 371 uV for the nominal comparator there (model_agree at slow_cold, schematic comparator).

SNDR against the comparator offset
----------------------------------

The model bench at typical over its 30 mismatch samples (`signoff sim`, model on the extracted DAC core and the schematic comparator) gave an SNDR of 44.6 dB in sample 9 against 46 dB for the row. The comparator in that sample has its threshold at +20.7 mV, which the attenuation of the top plate (0.846) turns into an input offset of -6.3 LSB. A sine at -0.3 dBFS about vref/2 leaves 4.3 LSB to each end of the range, so this one clips at code 255 in 284 of its 4096 samples. Sample 5, at -5.1 LSB, clips lightly and gave 47.7 dB, and the other 28 lie between 48.5 and 49.0 dB. At slow_cold, sample 9 gave 44.2 dB as well, and the lowest sample at fast_hot gave 46.4 dB. The comparator's offset sigma is 8.7 mV, or 2.6 LSB at the input, so about one sample in ten is expected to clip. DNL and INL do not see the offset. Nothing was changed for it, and a lower offset or a trim of the comparator would be needed to meet the row in every sample.

Comparator offset and device area
---------------------------------

The SNDR row needs the comparator's threshold within about 3.5 LSB of the input in every sample, which the first comparator (8.6 mV sigma at typical, 2.6 LSB at the input) could not give. We split its offset by device. A device's weight is the shift of the threshold for a 10 mV source in series with its gate, found with cmp_offset's deck run directly by ngspice in a scratch folder with nominal devices. Its contribution is that weight times its pair's threshold mismatch from the kit's mismatch library, which gives 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos per device over the square root of the gate area, and the square root of two more for a pair. The corners are typical (tt), slow_cold (ss) and fast_hot (ff).

=============  ==========  =============  ====================  ===============================
Pair           W / L (um)  Vt sigma (mV)  Weight, tt / ss / ff  Offset sigma, tt / ss / ff (mV)
=============  ==========  =============  ====================  ===============================
NMOS input     2 / 0.3     7.1            0.98 / 1.05 / 0.75    7.0 / 7.5 / 5.3
PMOS input     3 / 0.3     3.3            0.01 / 0.01 / 0.23    0.0 / 0.0 / 0.7
Release        1 / 0.13    15.3           0.27 / 0.25 / 0.24    4.2 / 3.8 / 3.6
Latch PMOS     1 / 0.13    8.6            0.27 / 0.26 / 0.27    2.3 / 2.2 / 2.4
Fold           0.3 / 0.13  27.9           0.00 / 0.00 / 0.10    0.1 / 0.0 / 2.7
In quadrature                                                   8.4 / 8.6 / 7.4
=============  ==========  =============  ====================  ===============================

The latch NMOS, precharge and discharge devices and the SR latch's inverters each weigh under 0.02, and each tail is shared by both sides. The estimate at typical agrees with cmp_offset's 8.57 mV. Runs of cmp_offset's deck with the kit's mismatch left on for one group of devices at a time (30 seeds at typical) gave 8.55 mV for the NMOS pair, 5.90 mV for the second stage and under 0.6 mV for every other group. The NMOS pair dominates because the PMOS pair hardly steers the first stage at a common mode of 0.5 V, and the second stage matters because the first stage's gain to the release point is only about four. At fast_hot the PMOS path carries part of the decision, so the PMOS pair and the small fold devices count there.

Every resized device keeps its W/L and grows in both dimensions, so that currents and integration times stay close to the first comparator's. The larger input gates kick top and ref harder at each clk edge, and the PMOS pair's kick is what offsets the NMOS pair's. We compared PMOS pairs behind an NMOS pair of 4 um by 0.6 um with the comparator alone, its inputs behind 1 kOhm and 0.8 pF, by the excursion of inp in the 4 ns after the clk edge (scratch runs, nominal devices). Pairs of 3 um by 0.3 um and 4 um by 0.4 um gave the smallest, 5.7 to 5.8 mV peak to peak at typical and 6.9 to 7.0 mV at fast_hot, against 2.8 and 4.3 mV for the first comparator, while 6 um by 0.6 um gave 8.2 and 14.1 mV. We took 4 um by 0.4 um, because 1.5 ns after the edge, while the first stage integrates, its excursion is under 0.5 mV against 1.6 mV for the smaller pair.

- Attempt 1: NMOS input pair 4 / 0.6, PMOS input pair 4 / 0.4, release devices 2.8 / 0.36 and latch PMOS 2 / 0.26. Every row below was met, but the offset sigma at fast_hot was 4.75 mV. Weights at fast_hot put 3.5 mV of it on the fold devices.
- Attempt 2 (kept): attempt 1 with fold devices of 0.9 / 0.39. The estimate from the weights is 3.2, 3.8 and 3.1 mV at typical, slow_cold and fast_hot, against the 3.45, 3.95 and 3.69 mV measured.

Each figure below comes from `signoff sim` of one bench at one corner. cmp_offset and the model ran 30 mismatch samples, and the model's figures are the worst of them. The comparator is the schematic, and dac_kick, dac_decide, adc_sleep and the model use the extracted DAC core. The first comparator's figures were run the same way before the change, except those marked (a), which are from the README's results, and (b), from the note on the SNDR against the comparator offset.

======================  ============  ===========================  =====================  =====================
Bench and figure        Corners       First comparator             Attempt 1              Attempt 2
======================  ============  ===========================  =====================  =====================
cmp_offset, sigma (mV)  tt / ss / ff  8.57 / 8.2 (a) / 8.5 (a)     3.83 / 3.94 / 4.75     3.45 / 3.95 / 3.69
model, sndr_db          tt / ss / ff  44.61 / 44.2 (b) / 46.4 (b)  48.51 / 49.04 / 48.10  48.59 / 48.92 / 48.17
model, dnl_lsb          tt / ss / ff  0.29 / - / -                 0.24 / 0.29 / 0.31     0.24 / 0.27 / 0.26
model, inl_lsb          tt / ss / ff  0.26 / - / -                 0.26 / 0.21 / 0.26     0.25 / 0.21 / 0.25
dac_kick, kick_errors   tt / ss / ff  0 / 1 / 0                    0 / 0 / 0              0 / 0 / 0
dac_kick, kick_lsb      tt / ss / ff  0.041 / 0.019 / 0.097        0.056 / 0.018 / 0.025  0.059 / 0.036 / 0.049
dac_decide, decide_ns   ss            2.02 (a)                     2.058                  2.054
cmp_decide, decide_ns   tt / ss       1.18 / 2.16                  1.53 / 2.61            1.40 / 2.32
cmp_decide, power_uw    tt / ss       0.278 / 0.191                0.370 / 0.258          0.386 / 0.261
cmp_noise, noise_uv     tt            369 (a)                      353                    345
adc_sleep, sleep_ua     ff            0.190 (a)                    0.199                  0.220
======================  ============  ===========================  =====================  =====================

In the model at typical the top plate's attenuation fell from 0.846 to 0.840, because the input gates add 6 fF to top. The comparator's delay there rose from 0.83 to 0.89 ns to 1.16 to 1.21 ns, and its noise estimate fell from 405 to 434 uV to 389 to 401 uV. The model's worst input offset over the 30 samples is 2.9, 3.6 and 2.4 LSB at typical, slow_cold and fast_hot, so no sample clips the -0.3 dBFS sine, and the 48 dB stretch row is met as well.

The cost is power and leakage. The resized devices add about 3 um2 of gate and 4 um2 of junction on fn, gp and the latch nodes, which swing from vdd at each decision, and about 5 um2 of input channel, whose charge the tails draw. Taking 10 fF/um2 of gate and 1 fF/um2 of junction, that is about 0.07 uW at 1.2 V and 800,000 decisions a second. cmp_decide's power figure rose by 0.11 uW at typical, so the comparator's part of adc_power should go from 0.24 to about 0.35 uW. adc_power, adc_dc and adc_wake were not run on this change. The sleep current at fast_hot rose by 0.03 uA, and every latch was at a rail in sleep.

dac_kick at slow_cold now decides all sixteen residues right. The wrong decision there sat within about 10 uV of the comparator's threshold, and any change of the input devices moves that threshold by more, so this does not show that the cause of the kick_decisions fault is gone. dac_kick was not run at the corner crossings.

Quarter-LSB decisions and the transient time step
-------------------------------------------------

The wrong decision at slow_cold in dac_kick is made by the simulator's time step, not by the comparator. dac_kick and dac_decide run under gear with reltol=1e-4, ngspice's default trtol of 7 and chgtol of 1e-14 C, and a 1 ns maximum step. The comparator's inner nodes hold well under a femtocoulomb, so their truncation error is hardly checked, and at slow_cold the steps grow to 0.24 ns right where the second stage begins to regenerate. In the failing decision the first stage split the right way (fn_p 1.4 mV above fn_n), latch_n led latch_p by 3 mV, and one step later latch_p led by 32 mV. The decks that co-simulate the logic already run with trtol=1, which ngspice sets by itself when XSPICE devices are present.

These runs were made in a scratch folder with ngspice on the decks that `signoff sim` wrote for the extracted core and the schematic comparator, with the corner's models and options. The comparator's systematic offset was bisected with nominal devices at a 0.5 V common mode, 1 kOhm and 0.85 pF on each input, a previous decision of 1 or of 0, and 16 steps over 4 mV (0.06 uV):

=================  ========  =========  ========
Maximum step       typical   slow_cold  fast_hot
=================  ========  =========  ========
0.02 ns            0.0 uV    0.0 uV     -1.4 uV
0.1 ns             -133 uV   +81 uV     +17 uV
=================  ========  =========  ========

At 0.1 ns the previous decision moved none of these by more than 1.3 uV. The circuit is therefore symmetric, and the figures at 0.1 ns are step error. The suspects were then changed one at a time at slow_cold. With a 0.1 ns step, removing the en_bar inverter gave +80.9 uV, loading out_bar like out +80.0 uV, holding the decision-done gate open -39.8 uV and giving set_b and clear_b equal NAND inputs -80.8 uV. At 0.02 ns the last two read within 0.03 uV of zero. In the core each of the four still decided the residue at 6 us wrongly.

The decision at 6 us was then taken against its residue, by moving the second input of dac_kick:

==============================  ==========  =======  =======
top minus ref (mV)              configured  trtol=1  0.05 ns
==============================  ==========  =======  =======
-0.412                          1           0        0
-0.327, -0.241                  1           0
-0.156                          1           0        0
-0.071                          0           1
+0.015, +0.100                  1           1
+0.122, +0.228                  0
+0.185, +0.271, +0.356, +0.441  0           1
==============================  ==========  =======  =======

Under the configured options 10 of these 13 residues were decided against their sign, with no threshold at all. With trtol=1 the decision changes once, between -0.156 and -0.071 mV, so the comparator sees the residue shifted by 0.07 to 0.16 mV, and every residue further from zero is decided right. A 0.02 ns maximum step also decides -0.41 mV as a 0.

The kick in the same case, top minus ref less the residue, is +0.045 mV when fn_p and fn_n have parted by 1 mV (0.67 ns after clk_int rises). Its mean from clk_int to that moment is 0.118 mV, after a peak of +0.62 mV in the first 0.1 ns, and the common-mode kick is 1.1 mV. To separate the comparator's own charge from the source impedances, the comparator was fed from top and ref through ideal buffers, and the mean of its two input currents was drawn from both nodes. That gave +0.040 mV at parting, a mean of 0.149 mV and a peak of +0.59 mV, so the differential gate charge adds about 5 uV. Most of the kick is the common-mode kick taken through the unequal impedances of top and ref.

With trtol=1 the whole of dac_kick decides every residue right at slow_cold (kick_lsb 0.017) and typical (0.041), and dac_decide at slow_cold decides both inputs in 1.83 ns. At fast_hot, however, it makes two wrong decisions, at 6 us and at 23.5 us (kick_lsb 0.102), and a 0.05 ns maximum step and a 0.02 ns one agree at 6 us. Under the configured options fast_hot reads no error only through the same step error. There the residue pair at trial 128 is centred at +0.58 mV (+1.40 and -0.23 mV), and the first stage's turn-on lifts top and ref by about 5 mV with top lagging ref, which gives +1.1 mV of differential for 0.1 ns of an integration of 0.3 ns. With the comparator behind buffers the residue is decided right. With equal gate charge on both sides it is still decided wrongly.

Two changes were tried in the comparator, each with `signoff sim` under the configured options and in the scratch folder with trtol=1:

- The clear_b inputs of out_bar's NAND were sized as the set_b inputs of out's NAND (1 um PMOS, 0.6 um NMOS), so that set_b and clear_b carry equal loads. dac_kick at slow_cold kept its wrong decision at 6 us (kick_lsb 0.019). With trtol=1 slow_cold had none and fast_hot had the same two. It was not kept.
- A PMOS of 1 um by 0.3 um on each input, with source and drain on clk_bar, whose channel charge cancels most of the common-mode kick as clk_bar falls. Under the configured options dac_kick read 1, 0 and 2 wrong decisions at slow_cold, typical and fast_hot (kick_lsb 0.030, 0.032, 0.031). With trtol=1 it read none at any corner (0.028, 0.034, 0.028). At fast_hot the mean kick over the integration at 6 us fell from 0.28 to 0.13 mV at a 0.05 ns maximum step, and the -0.23 mV residue was decided as a 1 at that step and as a 0 at 0.02 ns, so this decision still sits within the step error. dac_decide at slow_cold took 2.06 ns, cmp_decide 1.26 ns at typical (1.18 ns before) and 2.19 ns at slow_cold, with 0.285 uW instead of 0.278 uW at typical. cmp_offset over 5 samples at typical gave a sigma of 11.1 mV (12.4 mV before), cmp_noise 355 uV (369 uV in the last CI run) and adc_sleep at fast_hot 0.190 uA with every latch at a rail. It was not kept, because its one margin that matters cannot be judged under the configured options, and under them it adds two wrong decisions at fast_hot.

The kick_decisions row stays open. Under the configured options its result at slow_cold and fast_hot depends on the time step, so dac_kick and dac_decide need trtol=1 (or a finer maximum step) before any change can be judged. Once the decisions are resolved, the open fault is at fast_hot, where the residue pair is centred at +0.58 mV and the turn-on kick reaches top and ref through unequal impedances. The kick cancellation above is the change to judge again then.

dac_kick and dac_decide now set trtol=1 in their decks. Each was then run once with `signoff sim` on the comparator resized for its offset (see Comparator offset and device area), extracted DAC core and schematic comparator. dac_kick made no wrong decision at typical and slow_cold (kick_lsb 0.030 at slow_cold) and one at fast_hot, the residue of -0.37 mV at trial 128 (6 us) decided as a 1 (kick_lsb 0.048). Correction: the wrong decision at 6 us was the residue of -0.229 mV (the pair at trial 128 read +1.391 and -0.229 mV, centred at +0.58 mV). -0.37 mV was the residue at trial 254, which was decided right. dac_decide at slow_cold decided both inputs, +1.27 and -0.39 mV, in 2.23 ns. The passes of the resized comparator at slow_cold and fast_hot in that note were made under the default trtol and do not bear on the fault. The kick_decisions row stays open at fast_hot, and the kick cancellation above is the change to judge next.

The kick-cancelling PMOS was then tried on the resized comparator, with its source and drain on clk_bar and its gate on each input, each size run with `signoff sim` of dac_kick (trtol=1, extracted DAC core):

======================  ===========  =========================  ========
PMOS on each input      Corner       kick_mv, first 1 ns        Wrong
======================  ===========  =========================  ========
none                    fast_hot     -0.19 to -0.04             1
0.5 um by 0.3 um        fast_hot     -0.32 to -0.14             0
1 um by 0.3 um          fast_hot     -0.43 to -0.18             0
1 um by 0.3 um          typical      -0.32 to -0.06             0
1 um by 0.3 um          slow_cold    -0.13 to -0.01             0
2 um by 0.3 um          fast_hot     -0.74 to -0.32             0
======================  ===========  =========================  ========

Every size drives top further below ref in the first nanosecond than the comparator without it, and the 1 um and 2 um sizes exceed the plan's 0.1 LSB of kick (0.110 and 0.189 LSB at fast_hot). The resized comparator's larger NMOS pair already pulls both inputs down as the first stage turns on, so this device moves the decision threshold towards the one residue rather than cancel a kick, and none was taken. What is left at fast_hot is the residue pair at trial 128, centred about +0.58 mV off zero (+1.391 and -0.229 mV), together with the comparator's threshold in the core.

Operating point of the converter decks at slow_cold
---------------------------------------------------

The first CI run with the resized comparator gave no figure for adc_dc, adc_wake and model_agree at slow_cold. In all three the operating point failed under dynamic gmin stepping, true gmin stepping and source stepping, and the transient start-up that follows stopped with a time step too small, while typical and fast_hot converged as before. At that point the logic's outputs are still undefined, so its bridges drive every control line to vdd/2, and at -40 C the nodes between off devices are held by almost nothing. The same deck, cut to 3 us and run with ngspice alone, failed in the same way, and with `.options rshunt=1e12` it converged in dynamic gmin stepping. The decks written by scripts/write_adc_decks.py, which model_agree uses as well, now carry that option. 1 TOhm leaks under 2 pA from a node at 1.32 V.

This explanation was later found wrong, and the option is gone (see the next note).

Logic outputs at the operating point
------------------------------------

A probe of the 3 us deck at slow_cold read the logic's outputs at the operating point. d_cosim holds every output low until its first time step, whatever Icarus has computed, so the bridges drove rst low, not to vdd/2. With rst low, top, ref and top_lsb float between off devices, and at -40 C the operating point has almost nothing to solve them by. Mapping inputs that ngspice has not yet driven to low inside Icarus changed nothing, for the same reason.

The co-simulated decks now load benches/sar_logic_cosim.sv, a top around the unchanged sar_logic that sends rst across the bridge inverted, and a kit inverter (sg13g2_inv_2) turns it back in place of rst's buffer. Low then means the sleep level on every line, so the operating point holds top, ref and top_lsb at vcm and vss as in sleep. The 3 us deck at slow_cold on the extracted core then converged in dynamic gmin stepping without rshunt, and rshunt was taken out of the decks that scripts/write_adc_decks.py writes.

Couplings of the drawn core to top and ref
------------------------------------------

The first drawn core put an offset between top and ref that the schematic does not have. With the comparator's clock held low and an input of exactly 128 LSB, so that the residue at trial 128 is zero, dac_balance read top minus ref 0.38 mV 0.4 us after rst falls and 0.49 mV just before the trial at typical on the extracted core, against 0.003 and -0.024 mV on the schematic core. That offset used most of the quarter-LSB margin of dac_kick at fast_hot.

The extraction showed the causes. Summed Cw wiring from each net to top, ref and top_lsb, in fF (scripts/coupling_table.py on `signoff extract signoff/dac.toml dac`, commit 4215e1c):

==================  =====  =====  =======  =======
Net                 top    ref    top_lsb  top-ref
==================  =====  =====  =======  =======
rst                 0.187  0.433  0.427    -0.246
rst_b               0.427  0.360  0.022    +0.067
sample              0.049  0.181  0.023    -0.131
vs                  0.106  0.060  3.513    +0.046
vcm                 1.287  0.323  0.003    +0.964
vdd                 0.337  0.305  0.250    +0.032
vref                0.069  0.094  0.033    -0.025
xsw7_sample_b       0.000  0.017  0.000    -0.017
top_stack           0.142  0.001  0.000    +0.140
ref_stack           0.000  0.143  0.000    -0.143
bl0                 0.000  0.000  0.526
bl1                 0.000  0.000  0.958
bl2                 0.107  0.000  1.995
bl3                 0.000  0.000  3.933
bm0                 0.487  0.058  0.000
bm1                 0.907  0.043  0.000
bm2                 1.932  0.110  0.012
bm3                 3.889  0.204  0.026
bs                  0.476  0.036  0.000
ref_plate           0.435  7.714  0.000
top_lsb             2.109  0.067
==================  =====  =====  =======  =======

- In top_switch the top and ref lines sat on different tracks at different distances from rst, rst_b, vcm and the sample and vs lines, and the reset devices of top and of ref were not mirror images. top_lsb ran 30 um beside vs.
- The straps of the array were cut at the lowest unit, so a unit in the lowest row had the strap across one of its edges only. The bridge's bottom plate (top) faced a bl2 unit on one side and a bm3 unit on the other, 0.107 fF from bl2 straight onto top, which counts sixteen times.
- The bottom-plate tracks ran bare under the straps between the rows.

We redrew the core:

- top_switch is now two mirror halves about the inverter for rst_b, ref's devices on the left and top's on the right, with the lsb reset device beside the inverter. top and ref share one track and land their descents at mirror points. The channel holds, from the PMOS side, vref, sample, vs, vss, top_lsb, vss, vcm, vss, top and ref, vss, rst_b, rst and vss, so rst and rst_b are an adjacent pair behind a vss track and every line beside top, ref or top_lsb is vss.
- Every strap starts at the dummy row below the array. Between two rows a metal4 sheet on vss lies between the tracks and the strap.
- The bridge has a metal5 line on vss on each side.

The coupling of every switching net to top and to ref is now equal within 0.017 fF. The stack nodes are a mirror pair whose sum is 0.000 fF. The plate lines d7 to d0 and the switches' inner nets couple under 0.01 fF to any of the three. Final drawing, same script:

==================  =====  =====  =======  =======
Net                 top    ref    top_lsb  top-ref
==================  =====  =====  =======  =======
rst                 0.255  0.258  0.259    -0.003
rst_b               0.483  0.485  0.161    -0.003
sample              0.048  0.048  0.031    +0.000
vs                  0.049  0.049  0.023    +0.000
vcm                 0.130  0.130  1.067    -0.000
vdd                 0.350  0.333  0.242    +0.017
vref                0.068  0.074  0.030    -0.005
xsw7_sample_b       0.000  0.000  0.009    +0.000
top_stack           0.141  0.000  0.000    +0.141
ref_stack           0.000  0.141  0.000    -0.141
bl0                 0.000  0.000  0.485
bl1                 0.000  0.000  0.931
bl2                 0.000  0.000  1.915
bl3                 0.000  0.000  3.813
bm0                 0.450  0.038  0.002
bm1                 0.890  0.043  0.011
bm2                 1.844  0.116  0.011
bm3                 3.596  0.224  0.031
bs                  0.451  0.036  0.000
ref_plate           0.433  7.705  0.000
top_lsb             2.296  0.000
==================  =====  =====  =======  =======

About 0.45 fF a unit from each bottom plate to its own top plate remains in the wiring after the shields, 0.445 to 0.461 fF on the MSB units and 0.466 to 0.485 fF on the LSB units. Most of it stays with the unit whatever covers the tracks, since the metal4 sheets took only about 0.04 fF a unit off it. bm3's eight units now carry 0.036 fF less of it than the other eight units of the MSB side, against 0.087 fF more in the first drawing. The vcm line beside the lsb reset device adds 1.07 fF to top_lsb, which the bridge size counts. rst and rst_b reach top_lsb with 0.259 and 0.161 fF, and their opposite edges mostly cancel.

The bridge is now the size that scripts/bridge_size.py gives, with no trim by hand. The script solves top and top_lsb as two nodes and counts, for every bottom plate, its units and wiring to top, to ref and to top_lsb, so bl-to-top, bm-to-ref and the wiring between top_lsb and top all enter. On the old extraction it gives 49.60 fF against the 49.65 fF that had been trimmed by hand. On the new one it gives 784.8 fF on top_lsb, 2.3 fF of wiring to top and a drawn bridge of 49.95 fF (5.72 by 5.715 um). dac_bridge on the extracted core then reads -0.004, +0.012 and -0.023 LSB at typical, slow_cold and fast_hot (`signoff run signoff/dac.toml`).

dac_balance, top minus ref in mV 0.4 us after rst falls and 1 ns before the trial, each corner run with `signoff sim signoff/kolsar.toml dac_balance` (build/runs/balance_*):

===========  ===============  ===============  ===============  ==============
Corner       Schematic core   Extracted, old   Extracted, new   New less sch.
===========  ===============  ===============  ===============  ==============
typical      +0.003 / -0.024  +0.383 / +0.494  -0.015 / -0.059  -0.019 / -0.035
slow_cold    -0.037 / -0.057  +0.293 / +0.412  -0.039 / -0.074  -0.002 / -0.017
fast_hot     +0.081 / +0.054  +0.493 / +0.589  +0.018 / -0.028  -0.063 / -0.082
===========  ===============  ===============  ===============  ==============

These figures are tens of microvolts on nodes near 0.5 V, and reltol=1e-4 allows 50 uV. Under it the schematic core read +0.035 and +0.018 mV at slow_cold, and -0.037 and -0.057 mV under reltol=1e-6 and vntol=1e-9, which the deck now sets. The extracted core moved by under 1 uV between the two.

The new core is within 0.05 mV of the schematic at typical and slow_cold, but not at fast_hot, although its own offset there is the smaller of the two. The difference at fast_hot arises when rst falls. In scratch runs of the same decks the reset switches moved top by -0.31 mV and ref by -0.33 mV on the extracted core, against -0.99 and -1.07 mV on the schematic. The drawn rst and rst_b lines reach top and ref with 0.26 and 0.48 fF each, and their opposite edges take part of the injection back. Taking the 14 Cw elements of rst_b out of the extraction gave -1.17 and -1.18 mV (+0.011 mV apart), and a drawing with the rst pair above top and ref (rst 0.61 fF, rst_b 0.38 fF to each) read -0.002 and -0.047 mV in dac_balance. The extracted core therefore stays within about 0.02 mV of zero after rst falls whatever the load on rst and rst_b, while the schematic sits at +0.081 mV. Why the schematic's injection differs by 8% between top and ref at fast_hot was not found. The trial adds a further -0.015 to -0.019 mV against the schematic at every corner, which is about what bm3's 0.036 fF less wiring to top gives when bm3 steps up by half of vref and the other MSB plates step down by as much (0.036 fF times 0.5 V over 857 fF, 0.021 mV).

dac_kick was run on the redrawn core with its deck as it stands (trtol=1), extracted DAC core and schematic comparator, one corner each with `signoff sim signoff/kolsar.toml dac_kick` (build/runs/kick_after_*). It made no wrong decision at fast_hot, typical or slow_cold (kick_lsb 0.043, 0.050 and 0.024). The residues before the four quarter-LSB edges, in mV:

===========  ==========  ==========  ==========  ==========
Corner       127.75      128.25      253.75      254.25
===========  ==========  ==========  ==========  ==========
typical      +0.776      -0.857      +0.772      -0.866
slow_cold    +0.829      -0.859      +0.840      -0.823
fast_hot     +0.788      -0.827      +0.800      -0.785
===========  ==========  ==========  ==========  ==========

At fast_hot the pair at trial 128 is now centred at -0.020 mV, where the first drawing had it at +0.58 mV (+1.391 and -0.229 mV).

Comparator noise of the second stage
------------------------------------

cmp_noise and the model's comparator deck estimated the noise of the input pairs only. The release devices (xrel_p, xrel_n) and the latch devices reach the input through the first stage's gain to the release point, which is only about five, so their noise was missing from comparator_noise and from every SNDR figure of the model. The two decks also differed: cmp_noise had a 2 ns clk edge and 0.8 pF inputs, the model's deck a 0.1 ns edge and the array's capacitances. Note that at fast_hot the model met the 48 dB stretch row by 0.17 dB, well inside what the missing noise could take.

There is now one deck text, COMPARATOR_DECK in scripts/model.py. benches/cmp_noise.sp is that deck with nominal devices, 0.8 pF on each input and vref/2 common mode, written by scripts/write_cmp_noise.py, and a test fails when the two differ. The estimate is made in four steps:

- Each input pair is held halfway through its integration with clk high and done_b high, and its density referred to inp is integrated from 100 kHz to 1/(2T), where T runs from the clk edge to the pair's intermediate nodes at mid-supply. The worse pair is taken, as before.
- The release point is where the mean of fn_p and fn_n passes mid-supply. The split of fn_n and fn_p there, in the two quarter-LSB decisions of the decision-time run, gives the first stage's gain to the release devices. Its inverse is the second stage's weight at the input.
- The second stage is held at the release point (fn_p and fn_n at mid-supply, latch_p and latch_n at their mean level then, through noiseless 100 Ohm), and the density at latch_n against latch_p is referred to a source on fn_p, which acts as a source in series with the gate of xrel_p. It is integrated up to 1/(2 T2), where T2 runs from the release point to the latch nodes' mean at mid-supply. Times the weight, this is the second stage's noise at the input.
- The two stages add in power.

The weight was checked against the offset method of the note on comparator offset and device area. A 10 mV source in series with the gate of xrel_p moved the nominal comparator's threshold by 1.71 mV at typical (scratch run of the cmp_noise deck with the source added to a copy of the comparator, 14-step bisection, 0.02 ns step), a weight of 0.171. The gain at the release point gave 0.196, so the estimate errs on the high side by about 15%. The frozen second stage depends strongly on where it is frozen. In the same scratch deck, the second stage's noise referred to the gate was 0.78 mV at the release point, 0.64 mV a quarter of the way to the latch's mid-supply, 3.3 mV half way and 88 mV at three quarters, where the release devices are nearly off. A decision is formed in the first part of that interval, so the release point is taken. ngspice has no periodic noise analysis and its devices are silent in a transient, so no run can check the figure directly.

The model's comparator deck had a 0.05 ns maximum step. It now has 0.02 ns over both transients (8 and 21 ns, so the cap holds through every decision), and the offset bisection has 12 steps (20 uV) instead of 9 (160 uV). Runs of the model's parameter step on samples 1 of the model runs below, at 0.02 ns and at 0.01 ns (scratch script calling scripts/model.py with each run's header and netlist, extracted DAC core, schematic comparator):

==========  ======================  ============================  ========================
Corner      Threshold (mV)          Noise (uV), 0.02 / 0.01 ns    Delay (ns), 0.02 / 0.01
==========  ======================  ============================  ========================
typical     -4.44335 at both steps  427.82 / 428.04               1.1802 / 1.1847
slow_cold   -4.93165 at both steps  300.53 / 300.31               1.7943 / 1.7984
fast_hot    -4.52149 at both steps  557.94 / 558.07               0.8186 / 0.8234
==========  ======================  ============================  ========================

Every bisection trial was decided alike at both steps, so the threshold moved by less than the 20 uV resolution, 0.006 LSB at the input, against the 0.1 LSB to which the plan holds transition levels.

Figures of `signoff sim`, one bench at one corner. cmp_noise runs the schematic comparator. The model ran its 30 mismatch samples on the extracted DAC core and the schematic comparator, and its figures are the worst or the range of the 30. "Before" is commit 4215e1c, whose model was run at fast_hot only.

=================================  ============  ============  ============
Bench and figure                   typical       slow_cold     fast_hot
=================================  ============  ============  ============
cmp_noise, noise_uv, before        345.2         238.0         467.5
cmp_noise, first stage, after      394.5         260.6         521.3
cmp_noise, second stage, after     157.0         91.8          194.6
cmp_noise, second stage weight     0.196         0.195         0.208
cmp_noise, noise_uv, after         424.6         276.3         556.5
model, cmp_noise_uv, before                                    509 to 527
model, cmp_noise_uv, after         403 to 431    267 to 318    547 to 568
model, sndr_db, before                                         48.17
model, sndr_db, after              48.48         48.90         48.06
model, dnl_lsb, after              0.27          0.26          0.26
=================================  ============  ============  ============

The first stage's figure rose by 12 to 14% because cmp_noise now has the model's 0.1 ns clk edge, which shortens the integration, and the second stage adds 5 to 7% in power on top of that. With it, sndr_stretch is met at every corner, by 0.06 dB at fast_hot. Any further noise there, or a larger offset that clips the sine, takes the row below 48 dB.

top_lsb below vss at the start of tracking
------------------------------------------

adc_dc printed top_lsb_min_v = -0.224 V at typical, below the plan's -0.03 V, at which the top_lsb reset NMOS (xlsbn in top_switch) would conduct and its junction be forward-biased. A copy of adc_dc's deck run directly with ngspice at typical (extracted DAC core, 31 us, more nodes saved) put the minimum at 29.5029 us, 1.3 ns after the edge that ends the conversion of code 19 and starts the next tracking phase. At that edge the bits fall, and sample and rst rise. The minimum is therefore reached with rst high, while xlsbn is on by design, and not after sampling ends.

The cause is the break-before-make of dac_switch at the track edge. A cell whose plate was at vref (bl1 and bl0 for code 19) lets its pass gate on about 1.1 ns after sample rises, and a cell whose plate was at vss releases its down driver later, so its pass gate comes on 0.1 to 0.15 ns after. In that interval the vref plates discharge into vss while the vss plates (bl3 and bl2, 12 units) float. Floating, they follow top_lsb and add no capacitance to ground, so the three units' charge lands on about 6 units, and xlsbn, the smallest device, cannot supply it within a nanosecond. top_lsb fell from +0.17 to -0.22 V, and bl3 and bl2 to -0.32 V, before their pass gates pulled them back. The MSB side does the same on a smaller scale (top fell from 0.50 to 0.34 V, bm3 to -0.14 V). The depth depends on the skew between the two kinds of cell. By the charge split above, the deepest dips come from codes that leave 3 or 4 LSB units at vref and the rest at vss.

The new bench lsb_dip converts five inputs on the extracted core without the logic (codes 19, 4, 253, 255 and 136, 3 us each, sample rising in 0.5 ns as the logic's buffer drives it). Two copies of xlsbn follow top_lsb through an ideal buffer, one with its gate on rst and one held off, and a third gives its current against the depth of top_lsb with rst low. One LSB of charge is one unit capacitor times vref (46.3 fC). Each figure below is from `signoff sim` of lsb_dip at one corner:

==================================================  ========  =========  ========
Figure                                              typical   slow_cold  fast_hot
==================================================  ========  =========  ========
top_lsb_min_v, any phase (V)                        -0.239    -0.159     -0.235
floating_min_v, rst low (V)                         -0.058    -0.057     -0.060
leak_lsb, through xlsbn while floating (LSB)        0.0027    0.0027     0.0086
off_dip_lsb, xlsbn held off, all dips (LSB)         0.0070    0.0059     0.0144
deepest_ns, below half the deepest dip (ns)         0.19      0.83       0.23
xlsbn off, top_lsb at -0.2 V (nA)                   1.2       0.001      64
xlsbn off, top_lsb at -0.3 V (nA)                   35        0.10       768
xlsbn off, top_lsb at -0.4 V (nA)                   665       9.6        4341
==================================================  ========  =========  ========

The deep dip happens only while rst is high, and top_lsb is then reset for 1.5 us before rst falls, so its charge leaves no error. While top_lsb floats it stays above -0.060 V at every corner (short dips at the first trial and when the code is set), and xlsbn passes at most 0.0086 LSB in a conversion, a figure that includes the displacement charge of its junction as top_lsb follows the code. Even if the deep dips fell while top_lsb floated, an off xlsbn would pass 0.014 LSB over all five at fast_hot. Nothing in the circuit was changed.

The row top_lsb_min bounds lsb_dip.floating_min_v, the lowest top_lsb while rst is low, at -0.28 V. The deeper dips while rst is high are not bound, since they cost no charge (adc_dc reads -0.33 V at slow_cold). At that depth an off xlsbn draws 460 nA at fast_hot (interpolated between -0.2 and -0.3 V), so a dip held there for a whole nanosecond passes 0.01 LSB, half of the 0.02 LSB budget, and the dips measured spend under 1 ns below half their depth. The row top_lsb_leak bounds the charge through xlsbn while top_lsb floats at 0.02 LSB. Both are met at the three corners. The dip can be removed at its cause in dac_switch, which is not changed here: if the down driver is released as fast as the up driver at the track edge, every pass gate comes on within a few picoseconds of the others and no plate floats while another discharges. Clearing the trial code later in the logic would not help, since the skew comes from the release of the drivers by hold, whatever the bits. A wider xlsbn would shorten the dip but adds junction capacitance to Cp.

Time step through the comparator's decisions
--------------------------------------------

The comparator's inner nodes hold under a femtocoulomb, so ngspice's truncation control hardly looks at them, and a threshold taken with the step left to it is partly the simulator's. Every bench that resolves a threshold (dac_kick, dac_decide, kick_spread and model_transitions) now holds the step through each decision with breakpoints. A pulse source on a node of its own puts a corner every break_step (20 ps) through a window from 0.5 ns before each deciding clk_cmp edge to 5.5 ns after it in dac_kick and dac_decide, and to 4.5 ns after it in the staircase decks. Because ngspice cuts the step after each breakpoint, the steps there are a few picoseconds. Elsewhere the step may grow to 20 ns. dac_kick and dac_decide no longer set trtol=1.

Each bench was run at break_step = 20 ps with `signoff sim` and then at 10 ps, by rerunning the deck that signoff wrote with only that parameter changed (ngspice alone in a copy of the run folder). The DAC core is its extraction and the comparator, sample_switch and vcm_gen are schematics in every run below.

================================  ===========  =====================  =====================  =========
Bench and figure                  Corner       20 ps                  10 ps                  Limit
================================  ===========  =====================  =====================  =========
dac_kick, kick_errors             fast_hot     1 (6 us)               1 (6 us)               0
dac_kick, kick_lsb                fast_hot     0.04671                0.04662                (0.1)
dac_decide, decide_ns             slow_cold    2.263                  2.264                  10
kick_spread, spread_lsb           fast_hot     0.06820                0.06850                0.1
model_transitions, levels (a)     typical      reference              0.0004                 0.1
================================  ===========  =====================  =====================  =========

(a) The transistor transition levels only, which are all that the step reaches, as the largest change of a level in LSB. The pair was first run at fast_hot, where the 10 ps run stopped at 52.5 us with a time step too small at node vref, at the first clk_cmp edge of a walk (an edge without breakpoints), so the pair was taken at typical.

Every figure moved by well under a tenth of its limit. The runs are build/runs/kick_final20_ff and kick_final10_ff, decide_final20_ss and decide_final10_ss, spread_ff and spread10_ff, trans_typical and trans10_tt.

- trtol. With the breakpoints in place, dac_kick at fast_hot with trtol=1 gave kick_lsb 0.04679 against 0.04670 without it (both with a 1 ns longest step), and the same wrong decision at 6 us. dac_decide at slow_cold gave 2.263 ns with and without it. trtol=1 only made the steps between decisions shorter, so it was dropped.
- Longest step. The decks used to step at most 1 ns. A staircase deck with three decisions at trial 128 at fast_hot read the same residues within 1 uV and the same first-stage differentials within 3 uV with a 20 ns longest step, and took 39 s instead of 85 s. dac_kick and dac_decide take the same 20 ns, and dac_kick now runs in about 3 minutes a corner.
- Edges of the walk. Breakpoints at every clk_cmp edge of a walk to trial 254, rather than at the deciding edge only, changed the residue before the decision by 0.1 uV and the differential by 0.2 uV at fast_hot (two conversions, 18.5 us). The staircase decks therefore hold the step at the deciding edges only.
- First decision. In a staircase deck whose first conversion was measured, the first decision at trial 254 at fast_hot read the first stage about 0.7 mV (at the input) off the same input decided later in a longer run. The decks now start with one conversion that is not measured.

dac_kick at fast_hot still decides the residue of -0.23 mV at trial 128 (6 us) as a 1 under the step control. kick_spread puts the comparator's threshold in the core at that state at -0.29 mV, so this decision is the circuit's, not the simulator's. dac_kick read no wrong decision at typical (kick_lsb 0.054) and slow_cold (0.028), in build/runs/kick_final20_typical and kick_final20_slow_cold.

Comparator threshold in the core
--------------------------------

kick_spread and model_transitions write a staircase deck (scripts/thresholds.py) of the DAC core, sample_switch, vcm_gen and comparator, driven as in dac_kick. Each conversion tracks for 1 us, samples when rst falls and walks its trial codes at 1 us cycles, with every earlier decision set towards the code state that it measures. Four inputs at -0.25, 0, +0.25 and +0.5 LSB from the trial level give four residues 0.8 mV apart at each state. For each decision the deck prints top minus ref 1 ns before clk_cmp rises, the decision, and fn_n minus fn_p when the first stage's common mode has fallen to half of vdd. The threshold is where that differential, interpolated between the two residues on either side of its sign change, is zero. The decisions bound it, and a decision within 30 uV of it moves it to that residue. The attenuation of top is the slope of the residue against the input, and the transition level is T = vin + (r - theta)/a.

The read instant was chosen against fine staircases, each with the residues 20 to 40 uV apart, run with ngspice on decks that signoff had written (extracted core):

- fast_hot, trial 128, 11 residues. The decision changed between -0.2985 mV (1) and -0.3386 mV (0), and the second stage took longest to split at -0.2985 mV (1.32 ns against 1.0 ns), so the threshold is about -0.30 mV. The differential read at a common mode of 0.75, 0.6, 0.5, 0.4 and 0.3 of vdd gave -0.405, -0.325, -0.302, -0.283 and -0.265 mV.
- slow_cold, trial 16, 9 residues. The decision changed between -0.007 mV (1) and -0.028 mV (0). At half of vdd the differential gave -0.020 mV, and kick_spread's four-residue staircase at the same corner gave -0.022 mV. At 0.4 and 0.3 of vdd the differential had already been pulled by the regenerating latch and changed sign more than once.

Early reads see the turn-on kick before the input has been integrated, and late ones see the latch, so half of vdd is taken at every corner.

kick_spread, `signoff sim` at each corner (extracted core):

===========  ==========  ==========  ==========  ==========  ===========  ==========  ========
Corner       Trial 16    Trial 128   Trial 240   Trial 254   Attenuation  spread_lsb  Run time
===========  ==========  ==========  ==========  ==========  ===========  ==========  ========
typical      -0.065 mV   +0.057 mV   +0.478 mV   +0.413 mV   0.839        0.166       5.1 min
slow_cold    -0.022 mV   +0.159 mV   +0.485 mV   +0.402 mV   0.853        0.152       6.1 min
fast_hot     -0.173 mV   -0.290 mV   -0.070 mV   -0.093 mV   0.827        0.068       5.9 min
===========  ==========  ==========  ==========  ==========  ===========  ==========  ========

The run times are wall times of one thread on a machine shared with other runs. The runs are build/runs/spread_tt, spread_ss and spread_ff.

The row is met at fast_hot and missed at typical by 0.066 LSB and at slow_cold by 0.052 LSB. The signs of the decisions alone show the miss at slow_cold: a residue of +0.445 mV at trial 240 was decided as a 0 and one of +0.362 mV at trial 16 as a 1, while the threshold at trial 16 is -0.02 mV from the fine staircase. At typical and slow_cold the threshold rises with the number of MSB plates on vref (model_transitions at slow_cold, in mV: -0.022, -0.005, +0.053, +0.142, +0.298 and +0.433 at trials 16, 32, 64, 128, 192 and 240). This agrees with the earlier finding that the comparator's turn-on kick reaches top through the plate drivers and the vref pin, whose source impedance top sees only through the plates on vref, while ref takes it through Cr behind its NMOS copies. To check that path, kick_spread's deck at typical (as signoff wrote it) was rerun with ngspice and 10 pF from the vref pin to ground, a bench part (build/runs/spread_vref10p_tt). The thresholds at trials 16, 128, 240 and 254 then read -0.067, +0.042, +0.238 and +0.186 mV, and the spread fell from 0.166 to 0.093 LSB. About half of the code dependence is the vref path's impedance, and the rest rises with the code as well. Nothing was changed in the circuits for it here.

Superseded: these figures are from the core before it was balanced and before the plate up-driver and the vref decoupling changed (see Kick through the vref path and Thresholds in the finished core).

Transition levels against the model
-----------------------------------

model_transitions runs the staircase deck at trials 16, 32, 64, 128, 192 and 240 and takes the transistor core's transition level at the carries 15/16 to 239/240 from it. The model's level is the input at which its code reaches the carry in a staircase of 0.002 LSB over 1.5 LSB either side, run through model/kolsar_model.sv with the parameters of scripts/model.py at the same corner, without mismatch and with its comparator noise and kT/C noise set to zero. A run took 364, 423 and 374 s of one thread at typical, slow_cold and fast_hot, almost all of it the transistor deck.

The transition levels in LSB above each carry, transistor core (T) and model (M):

=====  ==========  ==========  ============  ============  ==========  ==========
Carry  typical T   typical M   slow_cold T   slow_cold M   fast_hot T  fast_hot M
=====  ==========  ==========  ============  ============  ==========  ==========
16     +0.167      +0.015      +0.116        -0.031        +0.227      +0.015
32     +0.145      +0.009      +0.104        -0.037        +0.211      +0.009
64     +0.128      +0.027      +0.102        -0.019        +0.218      +0.029
128    +0.140      +0.050      +0.090        +0.000        +0.270      +0.050
192    +0.090      +0.050      +0.060        +0.000        +0.250      +0.050
240    +0.020      +0.030      +0.000        -0.020        +0.190      +0.030
=====  ==========  ==========  ============  ============  ==========  ==========

transition_diff_lsb is 0.152 at typical, 0.147 at slow_cold and 0.221 at fast_hot.
The runs are build/runs/trans_typical, trans_slow_cold and trans_fast_hot (`signoff sim`, extracted core). The row is missed at every corner. Two things in the core are not in the model:

- A static residue. With the input exactly at the trial level, top minus ref before the decision reads +0.44 to +0.53 mV at typical, +0.34 to +0.49 mV at slow_cold and +0.51 to +0.58 mV at fast_hot over the six states, about 0.15 LSB at the input. This is the charge that the drawn core's rst and sample lines put on top and ref, which the model leaves out because it counts those lines as still. It lifts every transistor level by about the same amount.
- The code-dependent threshold above, which spans 0.46 mV (0.13 LSB) over the six states at slow_cold and 0.40 mV at typical, against one fixed comparator offset in the model.

The differences span 0.16, 0.13 and 0.06 LSB over the six carries at typical, slow_cold and fast_hot. One offset at each corner that splits them would leave at most 0.08 LSB, so the model could meet the row with a fixed in-core offset (the static residue less a mean in-core threshold) taken from a block bench at the same corner, with little margin at typical. A threshold for each code state from the same kind of staircase deck would remove the rest. Neither was added, because the model's parameters are set in scripts/model.py. Its comparator offset is also coarse, because the bisection in its comparator deck runs 9 steps over 80 mV and ends on a 0.16 mV bracket (0.05 LSB), and that deck holds its step to 50 ps rather than 20 ps.

CI time and the converter runs
------------------------------

CI took 46.5 minutes at the landing before this change, against the 30 minutes we aim at. Most of it was four transistor runs of 16 to 20 minutes each, started late or run twice.

- model_agree converted the 16 DC inputs with the transistors again at each corner. adc_dc now converts them with the transistors and then with the model at the same corner, and prints code_error_lsb and code_diff_lsb from one run.
- adc_dc split into four decks of four inputs, run side by side with one ngspice thread each, each woken from sleep before its first input. At slow_cold one deck of 16 took 20.4 minutes (`signoff sim` on a loaded machine). At fast_hot four decks, each with a lead conversion of the input before its first one, took 5.6 minutes together, and on a fresh clone `make sim` (typical) took 5 min 18 s. The first CI run with the new benches took over 30 minutes, so the lead conversions, a fifth of adc_dc's CPU time, were dropped: four of the 16 inputs (codes 2, 69, 136 and 203) are now the first conversion after a wake rather than after the input before them.
- adc_wake converts its three codes in three decks side by side, each woken from sleep once, where one deck slept and woke three times in a row. In the first CI run of these benches the one deck took 11 to 12 minutes a corner.
- adc_power ran its core deck (4.2 minutes at typical) and then the gate-level logic under trap (7.3 minutes) and gear (7.0 minutes) one after the other. The two logic runs are independent and now run side by side.
- The bridge fault reran the 30 mismatch samples of dnl at each corner. It now aims at dnl_nominal, one model run with nominal capacitors and comparator a corner, which sees the same systematic error (1.11 LSB with the fault at typical, 0.19 LSB without it at fast_hot).
- kick_spread and model_transitions each ran a staircase of the core. core_thresholds runs one staircase over the union of their code states and prints both figures.
- signoff/dac.toml and signoff/kolsar.toml run side by side in `make check`, since the drawn core's checks are short and mostly on one thread.

Walk edges of the staircase deck
--------------------------------

The first run of core_thresholds, with seven code states in one staircase, stopped at typical (43.5 us) and at fast_hot (150 us) with a time step too small at node vref. Both stops were at a clk_cmp edge of a walk, where the deck had no breakpoints and the step could be 20 ns long going into the edge. The same deck cut to 60 us stopped at 43.5 us again. With breakpoints every 20 ps through every walk edge it passed but took 333 s, and with a 5 ns longest step 261 s. Breakpoints every 100 ps through the walk edges, with 20 ps kept at the deciding edges, passed in 200 s, and the deck now uses them (each of these runs is ngspice on the deck cut to 60 us, typical, extracted DAC core).

Kick through the vref path
--------------------------

On the extracted core the comparator's threshold moved with the code state. At typical it was -0.07 mV at trial 16, with few MSB plates on vref, and +0.54 mV at trial 240, with most of them on vref. That is a spread of 0.19 LSB, against the 0.1 LSB of kick_spread. The comparator's turn-on kick reaches top through the plates and their drivers. A plate on vref sits behind the 4 um by 0.13 um PMOS up-driver of dac_switch (xup) and the 100 Ohm source of the vref pin, a plate on vss behind the 2 um NMOS down-driver (xdown), and ref's plate behind three 2 um NMOS copies.

Scratch runs of the staircase deck on the extracted core gave the spread for each change, at typical unless noted:

=================================================  ==========
Core                                               spread_lsb
=================================================  ==========
as drawn                                           0.189
10 pF from the core's vref node to vss             0.101
20 pF from the core's vref node to vss             0.102
xup at 8 um                                        0.105
xup at 8 um, slow_cold                             0.069
xup at 8 um, fast_hot                              0.041
xup at 8 um and 10 pF on vref                      0.006
=================================================  ==========

Neither change is enough alone, so the core now has both. xup is 8 um by 0.13 um, and about 10 pF of MOS gate sits on vref inside the dac subcircuit. The decoupling is made of PMOS with their gates on vss and their wells, sources and drains on vref, rather than NMOS with their gates on vref, because of gate leakage in sleep, when vref stays applied. A short ngspice AC and operating-point run of one 10 um by 10 um device at vref = 1.0 V gave:

=====================================  =========  =========  =========  ==================
Device                                 typical    slow_cold  fast_hot   Leakage, fast_hot
=====================================  =========  =========  =========  ==================
NMOS, gate on vref, channel on vss     1.25 pF    1.22 pF    1.28 pF    80 nA
PMOS, gate on vss, channel on vref     1.22 pF    1.20 pF    1.24 pF    13.7 nA
=====================================  =========  =========  =========  ==================

Eight NMOS would have added 0.64 uA to a sleep current of 0.22 uA, against the 1 uA of sleep_current. The eight PMOS of circuits/dac.spice give 9.77, 9.62 and 9.95 pF at typical, slow_cold and fast_hot and leak 0.11 uA at fast_hot (0.03 uA at typical), from the same kind of run on all eight. These scratch decks were not kept.

The doubled up-driver loads up_b with twice the gate, which delays the edge that releases the down driver. The break-before-make of dac_switch still holds. dac_transfer at fast_hot gave these gaps (schematic core, build/runs/bbm_fh_sch, and extracted core, build/runs/tr_fh):

=================  =========  =========
Gap                Schematic  Extracted
=================  =========  =========
hold to up         184 ps     211 ps
hold to down       138 ps     285 ps
up to down         33 ps      299 ps
down to up         188 ps     711 ps
track to up        124 ps     466 ps
track to down      35 ps      109 ps
=================  =========  =========

At slow_cold on the extracted core (build/runs/tr_sc) the same gaps were 557, 795, 810, 1502, 1124 and 462 ps. Every gap is positive, so the drivers of the non-overlap logic were left as they were.

In the layout every switch row's PMOS band is now 8 um tall, to hold xup, and the decoupling sits right of the middle row, so the core grew from 34,590 um2 to 38,074 um2 (210.2 um by 181.2 um). scripts/bridge_size.py on the new extraction gave a bridge of 5.725 um by 5.715 um, one grid step wider than before, and the bridge is drawn at that size. `signoff run signoff/dac.toml` ends SIGNOFF PASS, with bridge_error at 0.019 LSB and the layout fault top_lsb_beside_ref caught at 2.56 LSB. `make rules` finds no LU.b or wide-metal violation. The coupling of each switching net to top and ref, in fF (scripts/coupling_table.py on `signoff extract signoff/dac.toml dac`):

=============  =====  =====  =======  =======
Net            top    ref    top_lsb  top-ref
=============  =====  =====  =======  =======
rst            0.255  0.258  0.259    -0.003
rst_b          0.483  0.485  0.161    -0.003
sample         0.048  0.048  0.031    +0.000
vs             0.049  0.049  0.023    +0.000
vcm            0.130  0.130  1.067    -0.000
vdd            0.463  0.433  0.360    +0.030
vref           0.068  0.074  0.030    -0.005
=============  =====  =====  =======  =======

Only vdd changed. Its coupling rose by about 0.1 fF to each of top and ref with the taller rows, and its difference went from +0.017 to +0.030 fF (+0.0297), which is at the 0.03 fF that the balance of the core allows.

Runs on the new core, each `signoff sim signoff/kolsar.toml` at one corner on the extracted core:

===============  =========  ==============================================  ====================
Bench            Corner     Figures                                         Run
===============  =========  ==============================================  ====================
core_thresholds  typical    spread_lsb 0.0043, transition_diff_lsb 0.017    build/runs/thr_tt
core_thresholds  slow_cold  spread_lsb 0.0121, transition_diff_lsb 0.015    build/runs/thr_sc
dac_kick         typical    kick_errors 0, kick_lsb 0.0088                  build/runs/kick_tt
dac_kick         fast_hot   kick_errors 0, kick_lsb 0.0027                  build/runs/kick_fh
dac_decide       slow_cold  decide_ns 2.199                                 build/runs/decide_sc
dac_transfer     fast_hot   transition_err_lsb 0.056, carry_dnl_lsb 0.013   build/runs/tr_fh
dac_transfer     slow_cold  transition_err_lsb 0.020, carry_dnl_lsb -0.029  build/runs/tr_sc
adc_sleep        fast_hot   sleep_ua 0.329 (ivref 0.109 uA)                 build/runs/sleep_fh
===============  =========  ==============================================  ====================

At typical core_thresholds read the thresholds at trials 16, 128, 240 and 254 as -0.083, -0.090, -0.076 and -0.078 mV, against -0.07 and +0.54 mV at trials 16 and 240 before. The sleep current rose by the decoupling's leakage, from 0.22 to 0.33 uA. core_thresholds at fast_hot (build/runs/thr_fh) stopped with a time step too small at node vref at 64.5 us, at an edge of the walk, so kick_spread and model_transitions have no figure at fast_hot on this core.

The model fault bridge_one_unit still applies to layout/dac.py. In a copy of the project with the patch applied, `signoff sim signoff/kolsar.toml model --corner typical --samples 0` gave dnl_lsb 1.108 against the 0.5 LSB of dnl_nominal, so the fault is caught there. The whole configuration was not run.

Thresholds in the finished core
-------------------------------

core_thresholds on the core with the balanced drawing, the doubled up-driver and the vref decoupling, `signoff sim` one corner at a time (extracted DAC core, schematic comparator, sample_switch and vcm_gen):

===========  ==========  ===================  ==========================================
Corner       spread_lsb  transition_diff_lsb  In-core threshold, trials 16 to 254 (mV)
===========  ==========  ===================  ==========================================
typical      0.004       0.017                -0.090 to -0.072
slow_cold    0.012       0.015                -0.042 to -0.002
fast_hot     0.027       0.109                -0.196 to -0.284
===========  ==========  ===================  ==========================================

The typical and slow_cold runs are build/runs/thr_tt and thr_sc of the worktree that made the driver change, the fast_hot run is build/runs/ct3_fh, each one staircase of all seven states. With the states split over three staircases side by side, as core_thresholds now runs them, the CI run of the README's results read spread_lsb 0.009, 0.014 and 0.026 and transition_diff_lsb 0.028, 0.020 and 0.118 at typical, slow_cold and fast_hot. The split changes which conversion comes before each state, which moves the figures by up to 0.01 LSB. kick_spread is met at every corner. model_transitions is met at typical and slow_cold and missed at fast_hot by 0.009 LSB (one staircase) and 0.018 LSB (three).

At fast_hot the threshold inside the core sits 0.20 to 0.30 mV below the comparator's own threshold (-0.01 mV in the model's comparator deck), at every carry, and the model carries the comparator's own. Three attempts bear on it:

- The balanced drawing took the static residue of about +0.5 mV out, and brought fast_hot from 0.221 to 0.091 LSB (build/runs/ct2), while typical and slow_cold stayed at 0.140 and 0.120.
- The doubled up-driver and the vref decoupling took the code dependence out at typical and slow_cold (0.017 and 0.015) and left fast_hot at 0.109, with the threshold at trial 240 moving from -0.146 to -0.276 mV.
- A 0.1 ns clk_cmp edge in the staircase, as the model's comparator deck uses, in place of 2 ns, gave 0.115 at fast_hot (build/runs/ct4_fast_hot), so the edge rate is not the cause. The staircase has kept the 0.1 ns edge since the commit "Mark the first threshold figures as superseded" (CLK_EDGE in scripts/thresholds.py), and the CI figures above come from it.

The model's comparator deck at fast_hot gave the same threshold within 20 uV at a common mode of 0.48, 0.492 and 0.5 V, so vcm_gen's level (0.492 V at fast_hot in adc_dc) is not the cause either. Since the threshold in the core at fast_hot hardly moves with the code (spread 0.027 LSB), one in-core offset taken from a block bench of the comparator on the DAC core's impedances at the same corner would bring the model within about 0.04 LSB. That bench is not built yet, and the row stands in signoff/pending.

Reference and ground network of the drawn core
----------------------------------------------

Every switch row now carries a topmetal1 vref strap, 9 um wide, over its PMOS band and a topmetal1 vss strap, 3.95 um wide, over its rail. Each up-driver (xup of dac_switch) reaches the vref strap through a via stack on its source strip, which is widened to 0.7 um and holds two columns of 19 cuts from via1 to via4 and 9 topvia1 cuts. Each down-driver (xdown) and each of the three reference-plate drivers reaches the vss strap through a stack on the rail, whose metal1 grows down into the gap below the row to hold four rows of via1 (56 cuts a level beside a down-driver, 76 under the reference-plate drivers). Topmetal2 lines 4 um wide cross the rows: four join the vss straps (at x = -3, 70, 110 and 149 um, so at both ends and under both arrays), and one at x = 130 um joins the vref straps. The vref pin is the label on that line where it crosses the middle row's strap. The rows' old metal3 vref tracks and their metal2 vss join at the left stay in place, in parallel.

The decoupling sits right of the middle row (eight devices in two pairs of rows, two devices along each row with an n-well tie column before, between and after them) and right of the bottom row (two devices, one pair). Each device is a row of 2 um fingers 4.2 um wide, with 9 fingers right of the middle row and 12 right of the bottom row, 96 fingers and 806 um2 of gate in all. Every source and drain strip is widened to 1.2 um over the gates' edges and rises through its own via stack (30 cuts a level, 5 topvia1 cuts) to a topmetal1 plate over the block, which joins the row's vref strap. The gates of a pair meet across a 2.4 um gap on a metal1 vss bus that drops to the row's rail. Cr's plate line used to rise through the middle row's decoupling, so it now steps left in the gap above the bottom row and rises in the n-well gap between the middle row and its decoupling.

Computed path resistance
~~~~~~~~~~~~~~~~~~~~~~~~

layout/dac.py records, as it draws, every wire and via stack on vref and vss that lies on a path between the pin, the drivers and the decoupling, and layout/resistance.py computes the network from them. The model is one-dimensional:

- A wire is a straight strip cut into segments at every point where something lands on it, and a segment costs the sheet resistance times its length over its width, centre to centre.
- A via stack costs the sum over its levels of one cut's resistance over the cuts drawn at that level, the cuts of a level in parallel. Pads inside a stack, diffusion contacts and current crowding are left out.
- A strip that a device's contacts feed along its whole length is one node, so a driver's path ends on its metal1 source strip and a decoupling path on a finger's source or drain strip.
- Shapes that are not recorded (substrate, ties, other metal on the same net) are left out, which can only raise a figure.

The sheet and via resistances are read from the kit's Magic extraction deck, its typical set and its high-end set (hrhc). The rows of the project hold the high-end figure, since it bounds every corner. vref paths run from the pin to each up-driver and to every strip of the decoupling (a table row gives the worst strip of a device). vss paths run from each reference-plate driver to each down-driver (a row gives the worst of the three plate drivers). `python layout/dac.py OUT.gds --paths` prints the table, and the bench ref_paths of signoff/kolsar.toml prints vref_path_ohm and vss_path_ohm to the rows vref_path and vss_path (at most 10 ohm each).

Before the change (commit f15b023, the drawing of the balanced core), in ohm. The pin was then the vref label on row 0's metal3 track, and the decoupling was eight 10 um by 10 um devices in columns 1 to 4 and rows a and b:

=============================  =======  ========
Path                           Typical  High-end
=============================  =======  ========
vref pin to d7 up              32.2     56.7
vref pin to d6 up              46.9     73.9
vref pin to d5 up              61.6     91.0
vref pin to d4 up              72.7     122.9
vref pin to cs up              87.3     140.1
vref pin to d3 up              102.0    157.3
vref pin to d2 up              82.6     134.6
vref pin to d1 up              97.3     151.7
vref pin to d0 up              111.9    168.9
vref pin to decap 1a           133.0    212.6
vref pin to decap 1b           129.3    208.4
vref pin to decap 2a           137.8    218.5
vref pin to decap 2b           134.1    214.3
vref pin to decap 3a           142.6    224.4
vref pin to decap 3b           138.9    220.2
vref pin to decap 4a           147.4    230.3
vref pin to decap 4b           143.7    226.1
reference plate to d7 down     66.7     98.8
reference plate to d6 down     72.8     106.3
reference plate to d5 down     78.9     113.8
reference plate to d4 down     53.3     82.9
reference plate to cs down     59.4     90.4
reference plate to d3 down     65.6     97.9
reference plate to d2 down     14.3     17.6
reference plate to d1 down     8.2      10.1
reference plate to d0 down     2.1      2.6
=============================  =======  ========

After the change (commit de8e3ac and later), in ohm. The decoupling rows name the row of the core, the pair (1, 2), the device row of the pair (a, b) and, right of the middle row, the left or right device:

=============================  =======  ========
Path                           Typical  High-end
=============================  =======  ========
vref pin to d7 up              1.47     2.95
vref pin to d6 up              1.40     2.88
vref pin to d5 up              1.51     3.00
vref pin to d4 up              1.47     2.93
vref pin to cs up              1.37     2.83
vref pin to d3 up              1.35     2.81
vref pin to d2 up              1.54     3.03
vref pin to d1 up              1.44     2.92
vref pin to d0 up              1.44     2.93
vref pin to decap row 1, any   1.86     3.84
vref pin to decap row 2, any   1.96     3.97
reference plate to d7 down     1.95     3.27
reference plate to d6 down     1.94     3.23
reference plate to d5 down     2.17     3.63
reference plate to d4 down     1.96     3.24
reference plate to cs down     1.90     3.17
reference plate to d3 down     2.00     3.44
reference plate to d2 down     1.86     2.99
reference plate to d1 down     1.68     2.66
reference plate to d0 down     0.96     1.30
=============================  =======  ========

vref_path_ohm is 3.97 and vss_path_ohm 3.63 at the high end, against 230.3 and 113.8 before. Every path is within 10 ohm, so no path needs its effect in LSB argued. Most of each figure is the via stacks: an up-driver's stack is about 2.5 ohm at the high end, a decoupling strip's 3.5 ohm, and the straps and joins add well under an ohm. From each up-driver to the whole decoupling (all strips joined) the drawn network gives 1.2 to 1.6 ohm typical and 2.6 to 3.2 ohm at the high end (a scratch reduction of the same network, not kept).

Decoupling through the comparator's edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch ngspice AC run at typical, vref = 1.0 V, gate at 0 V, compared one device of the old decoupling with one drawn device, with the kit's PSP model quasi-static (rfmode=0) and with its NQS model (rfmode=1 on the instance). The capacitance is Im(Y)/omega and the series resistance Re(1/Y):

=====================================  ======  ========  ========  ========  ==================
Device                                 rfmode  1 MHz     100 MHz   1 GHz     Series R (ohm)
=====================================  ======  ========  ========  ========  ==================
10 um by 10 um, 100 um2                0       1.22 pF   1.22 pF   1.22 pF   0.04 and 0.01
10 um by 10 um, 100 um2                1       1.28 pF   0.68 pF   0.37 pF   1009 and 161
9 fingers of 4.2 um by 2 um, 76 um2    0       0.92 pF   0.92 pF   0.92 pF   0.05 and 0.01
9 fingers of 4.2 um by 2 um, 76 um2    1       1.02 pF   1.02 pF   0.77 pF   87 and 83
=====================================  ======  ========  ========  ========  ==================

The series resistance is given at 100 MHz and 1 GHz. The NQS parameter set also raises the low-frequency value by about 10%, since rfmode switches the kit to its RF geometry terms as well. Over the whole decoupling the old eight devices kept 5.4 pF at 100 MHz and 3.0 pF at 1 GHz behind about 126 ohm of channel. The drawn fingers keep about 10.8 pF at 100 MHz and 8.2 pF at 1 GHz behind about 8 ohm, the 12-finger devices scaled from the 9-finger one. The benches use rfmode=0, as before.

The ten devices of circuits/dac.spice give 9.71, 9.86 and 10.04 pF at slow_cold, typical and fast_hot (AC at 1 MHz, vref = 1.0 V) and leak 0.115 uA at fast_hot (operating point), against 9.62, 9.77, 9.95 pF and 0.11 uA before, so the sleep figure keeps the same decoupling leakage. Those scratch decks were not kept.

Staircase with the drawn network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make thresholds_paths CORNER=...` writes the reduced network (`layout/dac.py --network build/paths/network.json`), and runs core_thresholds with KOLSAR_PATHS set, so that scripts/core_thresholds.py runs its staircases on a copy of signoff's netlist made by scripts/path_netlist.py. In the copy each up-driver's source, each down-driver's and reference-plate driver's vss terminal and each decoupling finger sits on a node of its own, and the vref and vss networks, reduced exactly to the port and those nodes, are added as resistors at the high-end values at every corner. The three reference-plate drivers are identical, so they take the plate nodes in the order of the extraction, and so do the fingers, as many to each node as the drawing puts there. The model half of core_thresholds still reads signoff's own netlist. The run is outside CI. The figures below come from `make thresholds_paths` at the commit that added the target (ab5f4d1), before the noiseless model and the staircase's tracking start were merged, on the extracted DAC core with the schematic comparator, sample_switch and vcm_gen. The folders are those of that commit's work tree:

========================  ==========  ===================  ==========================  ============================
Run                       spread_lsb  transition_diff_lsb  In-core threshold (mV)      Folder
========================  ==========  ===================  ==========================  ============================
typical, as extracted     0.0094      0.027                -0.125 to -0.094            build/runs/thr_plain_typical
typical, drawn network    0.0080      0.031                -0.136 to -0.110            build/paths/typical
slow_cold, drawn network  0.0111      0.023                -0.045 to -0.008            build/paths/slow_cold
fast_hot, drawn network   0.0262      0.120                -0.320 to -0.236            build/paths/fast_hot
========================  ==========  ===================  ==========================  ============================

The thresholds span trials 16 to 254. kick_spread holds at every corner with the drawn network. No decision at any state disagreed with the threshold taken from the differential, since core_thresholds fails the run otherwise. At typical the threshold moves by 7 to 16 uV at every state, and the spread stays at the extracted core's, against 0.054 LSB that the review read with the old drawing's resistances added. The slow_cold and fast_hot figures are close to the CI run's on the extracted core (0.014 and 0.026 LSB), but no plain run was made here at those corners. At fast_hot model_transitions reads 0.120 LSB, so make ends with an error there, as CI's 0.118 LSB on the extracted core does for the row that stands in signoff/pending. The old drawing's network was not rerun through this make target.

Coupling, bridge and checks
~~~~~~~~~~~~~~~~~~~~~~~~~~~

scripts/coupling_table.py on the new extraction (`signoff extract signoff/dac.toml dac`) gives the same wiring to top and ref for every switching net as before to 0.1 aF, since nothing new comes near top, ref or top_lsb:

=================  ========  ========  =========  ========
Net                top (fF)  ref (fF)  top_lsb    top-ref
=================  ========  ========  =========  ========
rst                0.255     0.258     0.259      -0.003
sample             0.048     0.048     0.031      +0.000
vcm                0.130     0.130     1.067      -0.000
vdd                0.463     0.433     0.360      +0.030
vref               0.068     0.074     0.030      -0.005
vs                 0.049     0.049     0.023      +0.000
xreset_rst_b       0.483     0.485     0.161      -0.003
reset stacks       0.141     0.141     0.000      0.000
=================  ========  ========  =========  ========

The worst is vdd at +0.0297 fF, as before. The plate lines (bm3 to bl0, bs) are unchanged too. Only vss gains 0.03 fF to top and ref, and vss is still. scripts/bridge_size.py on the new extraction gives 49.985 fF (49.984 before), which is 5.725 by 5.715 um on the grid, the bridge that layout/dac.py and circuits/cdac.spice already draw, so BRIDGE is unchanged.

`signoff run signoff/dac.toml` ends SIGNOFF PASS: kit DRC clean, LVS match, bridge_error within its row, and the fault top_lsb_beside_ref caught. Both layout fault patches still apply and were regenerated for the new line numbers. `make rules` finds no LU.b and no wide-metal violation. The core measures 210.04 um by 182.45 um (38,322 um2), up from 38,074 um2, because the vss strap of the bottom row reaches 1.3 um further down. `signoff sim signoff/kolsar.toml ref_paths` prints vref_path_ohm = 3.966 and vss_path_ohm = 3.632.

Design failures met
~~~~~~~~~~~~~~~~~~~

Kit PCells racing in the temporary folder
  signoff sim ran ref_paths at three corners side by side, and one run stopped while importing the kit's PCell library with a missing /tmp/via_stack_code_pre.py. The library writes its preprocessed modules under fixed names in the temporary folder and removes them afterwards, so two drawings at once race. layout/dac.py now gives the library a temporary folder of its own for each run. The same race could hit make check, where the faults of both configurations run make layout beside ref_paths.

Decoupling rows too long for the latch-up rule
  The first finger rows right of the middle row were one device of 19 fingers, 45.5 um long, with ties only at the ends, and the kit's LU.a found their middle 23 um from a tie. Each row is now two devices of 9 fingers with a tie column between them, and 4.2 um fingers in place of 4 um keep the total near 10 pF.

Driver stack against the slot's own stub
  The up-driver's stack began at the band, 0.05 um above the metal1 stub and just beside the via1 of the slot that joins the old metal3 track, which gave M1.b notches, a 0.12 um metal2 neck (M2.a) and via1 spacing errors. The stack's metal1 and metal2 now reach down over the stub and slot line, and its cuts start 0.3 um above the band. The first metal2 extension then came 0.15 um from the gate's via pad (M2.b), so it now stops 0.25 um below the band.

Too few cuts in narrow stacks
  With the wider spacing of large via arrays used everywhere, the 0.7 um source strip held one via column, and a decoupling strip of 0.21 um one column of 8 cuts, which gave 11.3 ohm from the pin to a strip at the high end. Arrays with three or fewer rows or columns now keep the normal spacing, and the decoupling strips are 1.2 um wide with three columns.

TopVia2 beyond the end of a vss strap
  The last vss join is a 4 um topmetal2 line at x = 149 um, and the middle row's vss strap ended at x = 150.1 um, so two of the join's topvia2 cuts there lay 0.26 um beyond TopMetal1. The kit deck's TV2.c measures the enclosure only from a cut's edges inside TopMetal1, so signoff's drc passed it. Every vss strap now reaches under the whole of the last join (x = 151.0 um), a join puts its cuts only where its line and a strap overlap, and scripts/layout_rules.py counts every cut that does not lie wholly inside both of its metals.

Cr's plate line through the decoupling
  The reference plate's line rose on metal5 at x = 162.7 um, through the place where the middle row's decoupling stacks need metal5. It now steps left on metal4 in the gap above the bottom row and rises at x = 151.5 um.

Drivers found by gate alone
  The first netlist rewrite took every NMOS with gate xswN_down and a terminal on vss as a down-driver, which also caught the track and down_b NMOS. A driver must now have its other terminal on a plate line (bm3 to bl0, bs), and the rewrite fails when a node does not get exactly its drawn number of devices.

Noiseless nominal model
-----------------------

The transistors are silent in a transient, so the model's comparator noise and kT/C belong only to the rows over mismatch samples (dnl, inl and sndr). scripts/model.py now turns both off whenever it draws no mismatch, which covers dnl_nominal (the model bench without a seed), adc_dc's model codes and core_thresholds, which had set them to zero itself.

dnl_nominal is a code density, so without noise each code still reads up to one hit off. We ran the nominal model at each corner with 70 and with 700 ramp samples a code (model bench, `--samples 0`, extracted DAC core):

===========  ================  ================  =================  ============
Corner       70 a code, noisy  70 a code, quiet  700 a code, quiet  Static solve
===========  ================  ================  =================  ============
typical      0.157             0.014             0.017              0.017
slow_cold    0.10 (CI)         0.029             0.029              0.027
fast_hot     0.19 (CI)         0.043             0.039              0.039
===========  ================  ================  =================  ============

The figures are DNL in LSB. The runs are build/runs/model_base_tt, model_quiet70_CORNER and model_final_CORNER, and the static solve is the review's. At 700 a code the run reads the static solve within 0.002 LSB and takes 62 s of one thread instead of 15 s, so we give the nominal run 700 samples a code and leave the 30-sample rows at 70. dnl_nominal's bound is now 0.05 LSB, the static solve's 0.039 LSB at fast_hot plus the measurement's 0.0015 LSB, with about 0.01 LSB left for a redrawn core. It holds with 0.033, 0.021 and 0.011 LSB to spare at typical, slow_cold and fast_hot.

The bridge fault (tests/faults/bridge_one_unit.patch on a copy of the worktree, `make layout`, then the model at typical with `--samples 0`) reads 1.033 LSB against the 0.05 LSB bound, so it is still caught (build/runs/fault_bridge_final_tt). A run of the model bench with two mismatch samples at typical kept its noise (sndr 48.7 and 48.9 dB against 49.8 dB nominal, build/runs/model_samples_tt).

Input leakage while tracking
----------------------------

model_transitions missed at fast_hot by 0.018 LSB. We split the difference between the transistor core and the model at each carry into three parts, using the CI bench itself at fast_hot (build/runs/ct_base_fh, 0.118 LSB):

- The comparator's threshold in the core sits at -0.232 mV at trial 16 and -0.308 mV at trial 240, against the comparator's own -0.010 mV in the model. At the top plate's attenuation of 0.824 that is 0.069 to 0.093 LSB.
- The plates sample below the input source, by -11 uV at the 15/16 carry and +48 uV at the 239/240 carry (0.003 to 0.012 LSB).
- The rest is -0.014 to +0.005 LSB.

For the second part we ran core_thresholds' second staircase deck (trials 16 and 240) with ngspice, with the five sampled plates, vs and vin saved and probed at every sampling instant, once with the 1 kOhm source and once with 1 mOhm (build/scratch/source). The plates' level below the source was:

=========  ================  ================  =====================  =====================
Carry      1 kOhm, plates    1 mOhm, plates    1 kOhm, T (LSB)        1 mOhm, T (LSB)
=========  ================  ================  =====================  =====================
15/16      -10.5 uV          -1.9 uV           16.0510                16.0485
239/240    +48 uV            +30 uV            240.1255               240.1195
=========  ================  ================  =====================  =====================

In the later conversions of a state the five plates sit within 1 uV of each other, so their pass gates carry little of it. The first conversion after a change of code state reads up to 68 uV.

The cause is the plate drivers' off current while the plates track. Each sampled plate has its 2 um down-driver (off, from the plate to vss) and its 8 um up-driver (off, from vref to the plate) on vs. At a low input the up-drivers push current into vs, and at a high input the down-drivers draw it out, so the current through the sample switch and the source changes sign across the range and grows with the input. It appears only hot. This is real leakage against the source's and the sample switch's resistance, and about 60 uV over the whole range is 0.015 LSB, so we keep the circuit and give the model the term.

The model bench now runs an operating point of sample_switch and the extracted DAC core in the tracking state, fed through the benches' 1 kOhm source, at nine inputs from vss to vref. The model takes the plates' level below the source, weighed by their capacitances, as a cubic in vin (a fit within 2 uV at fast_hot), and samples vin less that level. The bench prints the input current's extremes. The model bench lists sample_switch among its cells for it.

Input current while tracking, and the largest drop at the plates through 1 kOhm, from the model bench at each corner (`--samples 0`, build/runs/model_final_CORNER):

===========  ===============  ===============  ===============
Corner       At vss (nA)      At vref (nA)     Largest drop
===========  ===============  ===============  ===============
typical      -1.77            +0.45            2.2 uV
slow_cold    -0.14            +0.05            0.18 uV
fast_hot     -17.6            +18.3            50.6 uV
===========  ===============  ===============  ===============

A negative current flows out of the vin pin. These are the figures for the datasheet's input leakage while tracking. The DC sweep of the same circuit in a scratch deck (build/scratch/leak) gave the same fast_hot figures.

Comparator threshold in the core
--------------------------------

The model took the threshold of the comparator alone, whose inputs are ideal capacitors. In the core the comparator's kick leaves top through the plates, their drivers and the vref pin's 100 Ohm, and ref through Cr and its plate's three NMOS. scripts/model.py now has a deck of the comparator on the extracted DAC core held at one trial code (sample and rst low after a reset, vref through 100 Ohm). Bench switches hold top and ref at vcm plus and minus half the residue until 0.9 ns before the clk_cmp edge, and the deck bisects the residue to 8 uV over 9 decisions.

At fast_hot the bench gave -0.244, -0.252 and -0.315 mV at trials 16, 128 and 240, against -0.232, -0.244 and -0.308 mV from the staircase (build/scratch/incore). One decision after the operating point read within 4 uV of a decision after a first one 20 ns or 100 ns earlier. A gap of 5 ns read 20 uV off, since the comparator had not fully reset, so the deck makes one decision. A bisection took about 55 s of one thread at fast_hot.

The model takes the threshold at trial 128, half way through the spread. core_thresholds runs the bench on the first thread that its three staircases free, and adc_dc runs it after its four decks. The model bench for the mismatch rows keeps the comparator's own threshold with its sample's mismatch.

core_thresholds after both changes, `signoff sim` one corner at a time (extracted DAC core, schematic comparator, sample_switch and vcm_gen):

===========  ===================  ===================  ==================  ==================  ========
Corner       transition_diff_lsb  Before (CI)          Bench at trial 128  Staircase, trials   Run time
===========  ===================  ===================  ==================  ==================  ========
typical      0.016                0.028                -0.113 mV           -0.125 to -0.094    219 s
slow_cold    0.011                0.020                -0.035 mV           -0.043 to +0.002    249 s
fast_hot     0.032                0.118                -0.254 mV           -0.315 to -0.232    228 s
===========  ===================  ===================  ==================  ==================  ========

The runs are build/runs/ct_model_tt, ct_model_sc and ct_model_fh. The run time grew from 178 s to 228 s at fast_hot. The transition levels at fast_hot, in LSB above each carry, transistor core (T) and model before (build/runs/ct_base_fh) and after:

=====  ==========  ==========  ==========
Carry  T           M, before   M, after
=====  ==========  ==========  ==========
16     +0.051      -0.001      +0.071
32     +0.061      +0.003      +0.077
64     +0.081      +0.017      +0.093
128    +0.070      +0.000      +0.080
192    +0.100      +0.010      +0.090
240    +0.120      +0.010      +0.090
=====  ==========  ==========  ==========

model_transitions is met at every corner with 0.068 LSB or more to spare. The worst carry at fast_hot is 239/240, where the in-core threshold lies 0.05 mV below the bench's at trial 128 (0.017 LSB), and the rest is the remainder above.

adc_dc at fast_hot with the nominal model, noiseless and with the in-core threshold (-0.254 mV), converted all 16 inputs to the same codes as the transistors, with both lists exact (code_diff_lsb 0, code_error_lsb 0, model_error_lsb 0, build/runs/adc_dc_fh, 4.6 minutes on four threads). We ran adc_dc at fast_hot only, the corner where the review's DC set had found the noisy model three codes off.

Running decks outside signoff
-----------------------------

A deck that signoff wrote, rerun with plain ngspice in a scratch folder, stopped with "Unable to find definition of model ... sg13g2_lv_pmos_psp", since signoff loads the kit's OSDI models (psp103, psp103_nqs, r3_cmc, mosvar) for its own runs. A .spiceinit in the scratch folder with the kit's four `osdi` lines and `set num_threads=1` fixes it.

Waveform tables with too few digits
-----------------------------------

adc_dc failed at slow_cold on a DC set kept apart from the project, because wrdata printed two time points as the same number and conversions.read_table rejected a time column that does not rise. ngspice 45 writes a wrdata table with 9 significant digits (``%.8e``) unless the control variable numdgt says otherwise, so two time points closer than about 0.1 ps at 33 us print alike.

In a scratch deck (an RC step with a 0.1 ns PWL edge at 33.002 us), ``.options numdgt=15`` set the variable, as ``echo $numdgt`` showed, but the table still came out with 8 decimals. ``set numdgt=15`` in the control block gave 15 decimals. Every deck that writes a table (the adc_dc and adc_wake decks of scripts/write_adc_decks.py and the three decks of adc_power) therefore sets ``numdgt=16`` in its control block before wrdata. That is 17 significant digits, enough to tell any two doubles apart, so two times that still print alike are one instant twice, and the reader rejects them as before. No deck under benches/ writes a table. A test reads a table whose two times are 10 fs apart: at 9 digits it fails, at the decks' 17 it reads both times exactly. Another test fails any deck writer or bench deck whose wrdata comes before the setting.

The tables grow by about half. We checked one generated deck by a short run: the adc_wake deck of code 19, written by scripts/write_adc_decks.py, run through its convert() at fast_hot with the header and netlist of a signoff run at fast_hot (extracted DAC core; build/runs/wake_fh of the docs worktree, 72 s). Its table printed every time with 17 significant digits (13 us as 1.3001510000000001e-05), the reader took its 8042 rows, whose shortest step was 0.195 ps, and the conversion read code 19 right.

Staircase operating point at fast_hot
-------------------------------------

A staircase of core_thresholds that starts at trial 224 at fast_hot stopped on "Warning: singular matrix: check node xvcm.ru1" during its operating point, and scripts/ngspice_run.py fails a run on that warning. Every control line of the staircase started low, so top, ref and top_lsb floated behind the off reset switches, vs behind the off sample switch and pass gates, and vcm_gen's fast leg behind its off switches. The node that ngspice names is where the factorisation failed. The divider that it names is held on by vcm_en, which the staircase holds high from its start.

We found the floating node by scratch runs of the operating point at fast_hot. Each was the staircase deck of one state from scripts/thresholds.py, with its transient cut to 10 ns, the header and extracted netlist of a signoff run at fast_hot (build/runs/op_fh of the docs worktree), and the levels at time zero changed as in the table. The first state took every trial from 1 to 255, so vin at the operating point took 255 levels, a quarter LSB below each trial. Only vin changes between the decks of one sweep, and it reaches the core only through the off sample switch. Every warning named xvcm.ru1 or xvcm.ru3.

==========================================  ==========================
Levels at the operating point               Singular matrix, 255 starts
==========================================  ==========================
every line low (the deck as it was)         trials 224, 226
rst high                                    trials 49, 57
rst and vcm_fast high                       trial 37
sample high                                 none
rst and sample high                         none
rst, sample and vcm_fast high               none
==========================================  ==========================

Holding top, ref and top_lsb with rst, as the sleep levels of the converter's decks do, leaves the warning as frequent as before. Holding vs to vin with sample removes it, with rst high or low. The floating node is therefore vs, whose level at the operating point (16 to 28 mV with vin at 0.19 to 0.87 V) is set by leakage alone. ngspice needed gmin stepping in every one of these operating points, with or without the warning, and so did the DAC core alone with rst high, the comparator with en low and the adc_sleep deck. That is the normal path to this core's operating point, and the warning marks those starts whose first factorisation met a zero pivot.

Every staircase now starts in the tracking state, with sample and rst high at the operating point, which every conversion enters at its start anyway. The first conversion only warms up and is not measured. Two more sweeps of 255 starts, with vin 0.125 and 0.375 LSB above each trial, gave no warning with the new start and 0 and 3 warnings (trials 10, 18, 77) with the old one, so the old start warned in 5 of 765 starts and the new one in none.

Whole staircases at fast_hot, each one ngspice thread on the same header and netlist, called through thresholds.deck and ngspice_run.run_deck as core_thresholds does:

=====================  ===========  ==================================  =====================
Staircase              Start        In-core threshold (mV)              Run
=====================  ===========  ==================================  =====================
trials 240 and 16      tracking     -0.306 at 240, -0.227 at 16         build/runs/stair_fh
trials 240 and 16      every low    -0.307 at 240, -0.227 at 16         build/runs/stair_fh_old
trials 224 and 16      tracking     -0.294 at 224, -0.227 at 16         build/runs/stair224_fh
=====================  ===========  ==================================  =====================

Each passed its operating point without the warning and decided every residue in agreement with its threshold. The start moved the thresholds by under 1 uV and left the transition levels unchanged (0.93799 V at trial 240 and 0.06269 V at trial 16), so it moves no figure of core_thresholds. The three staircases of core_thresholds are reordered so that the second starts at trial 240, and tests check that a staircase starts at a high trial and that every staircase starts tracking. The reordering changes which conversion comes before trial 16's, so the CI run gives the figures of the three staircases as they now run. The whole bench was not run.

CI time with the new runs
-------------------------

The noiseless nominal model (700 hits a code), the in-core threshold bench in adc_dc and core_thresholds, and the tracking run in every model sample added CPU time to CI. The nominal model takes 62 s of one thread at typical in place of 15 s, and one in-core threshold bench about 55 s at fast_hot, each run six times in CI. The first `.ci/run` with them (commit "Take the notes of the reference network, the noiseless model and the staircase's start into the design notes") took 28 min 40 s, and a second on the next code commit, whose decks were byte for byte the same, took 30 min 5 s. Three changes followed, each giving the same figures:

- adc_dc runs the nominal model's setup (the in-core threshold and the parameter runs) beside its four decks rather than after them. The third run took 31 min 36 s, since the extra thread lands in the busiest part of CI.
- The tracking run sweeps its nine input levels in one DC analysis. Each level starts from the last, so the run takes 1.6 s in place of 4.4 s on one free thread (typical, sample 5 of the CI run), with every printed figure the same, and model at fast_hot gave the same dnl_lsb and input current as before.
- core_thresholds and its rows stand first among the project's own benches, so that signoff starts the staircases at about 965 s rather than 1250 s.

The fourth run took 30 min 45 s, and a fifth, on the final commit, whose only change to code was a comment, 32 min 25 s, with adc_power at 857 s. signoff starts the benches in the order of the locked rows, eight at a time, so adc_power starts only after the 90 model samples, about 890 to 905 s into the spec checks, and its core run and two logic runs (750 to 860 s, the logic runs after the core run, whose comparator output they take) end the spec checks. The planted faults then take another 137 to 143 s. The wall time is therefore set by the samples' CPU time before adc_power and by adc_power's own length, and it moves by a minute or more with the machine's load. We have not shortened adc_power itself.

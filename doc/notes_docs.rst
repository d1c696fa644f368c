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

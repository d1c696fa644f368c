Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had the specification and the plan and nothing else, worked each case by hand, and reported only faults with a failing case. The plan was then changed for each finding. No limit was eased. A second reading of the plan raised one more case, which is the last row below.

.. list-table::
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The LSB array sampled the input. For an input at code 253 its bottom plates fall to vss in cycle 2 and top_lsb goes to about -0.46 V. The top_lsb reset NMOS then conducts and its junction is forward biased, so 2 to 4 LSB of charge leak away and codes 203 to 253 come out low. At code 15 top_lsb would rise above vdd at slow_cold.
     - high
     - The LSB array no longer samples. Its bottom plates sit at vss while tracking, top_lsb is reset to vss, and a unit cs on the top plate samples with the MSB side, so the sampled weight stays 16 units. Cr grows by one unit.
     - adc_dc prints top_lsb_min_v and top_lsb_max_v at every corner. The dc_codes row includes codes 203 to 253.
   * - vcm had no decoupling. After a long sleep at slow_cold the reset node charges through 0.73 MOhm, so vcm is 0.34 V at the first sampling instant and still slewing. Through a slow input bus that slew becomes a 1.6 LSB error. A full-scale step also kicks the reset node by most of the step.
     - medium
     - vcm_gen has 10 pF of MOS decoupling and a fast-start leg (vcm_fast). Its Thevenin resistance is set at slow_cold. rst stays high in sleep, and the first conversion tracks until its sampling instant, at most 12 us after en rises. The input bus time constant stays below 20 ns.
     - adc_wake converts the first conversion after sleep at every corner (first_conversion row) and prints vcm at the sampling instant. cmp_decide runs the comparator at a common mode of 0.3 and 0.8 V at slow_cold.
   * - The SR latch of the comparator had no defined state in sleep. From power-up with en low at fast_hot, a NOR latch with both inputs low can rest at its symmetric point and draw about 10 uA a gate, against the 1 uA sleep row.
     - high
     - The comparator has an en port that forces the latch and both stages to rail levels while en is low.
     - sleep_current row at fast_hot. adc_sleep fails a run in which a latch output sits between 20% and 80% of vdd.
   * - The first cycle 0 after en raised done with the register that sleep had cleared, so the host read 0000 0000 and the first real result came one conversion later.
     - medium
     - A flag set at the first sampling instant gates done, so done rises only at the end of a real conversion.
     - adc_wake takes its code at the first done after en. adc_dc pairs every done with a sampling instant and fails a done that has none.
   * - The CPU budget was under-counted. It left out the planted faults and gave the gate-level power bench 8 minutes, where about 1,400 PSP devices over 50 us could take 15 to 30 minutes on one thread.
     - medium
     - The budget was recounted at 165 CPU minutes. adc_power simulates one settling and two measured conversions, and was timed before anything else was added.
     - The README records CI's wall time and its longest runs.
   * - A long sleep leaves vcm near vss. If vcm were only 0.3 V at the first sampling instant, an input near vref would take the top plate to -0.16 V in the first trial. The off NMOS of the top switch then leaks about 10 fC at fast_hot, a 3 LSB error. adc_wake used only codes 19 and 136, which hide this, and a second wake after a short simulated sleep starts with vcm still charged.
     - medium
     - vcm_gen pulls vcm to vss while en is low, so every wake starts from the long-sleep level whatever the simulated sleep was. The fast-start leg brings vcm within 10 mV of vref/2 by the first sampling instant at every corner.
     - adc_wake converts codes 19, 136 and 253, each as the first conversion after a sleep, at every corner, and prints vcm at each wake and at each sampling instant.

Later change
------------

Simulation of the whole converter found one fault that the review did not, and the fix changed the DAC core's netlist. cdac has a port br for the bottom plate of Cr, which dac holds at vss through three NMOS devices the size of a plate driver, and the plate drivers of dac_switch are 4 um (PMOS) and 2 um (NMOS).

.. list-table::
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The comparator's kickback reached top through the plate drivers but ref straight through Cr. At the clock edge top moved up to 2 mV more than ref, and a residue of -0.5 LSB was decided as a 1, so most of the 16 inputs came out one code low at typical, and the codes from 102 up at fast_hot after the drivers were enlarged.
     - high
     - Larger plate drivers, and Cr's bottom plate held through copies of the plate drivers so that ref lags as top does.
     - adc_dc at every corner (dc_codes row), adc_wake.

This change was simulated first and is reviewed with the later changes below.

Cases that held
---------------

* Cb = (16 Cu + Cp)/15 gives each LSB unit exactly a sixteenth of an MSB unit for any Cp, and the sampled weight is exactly 256 LSB.
* The top plate stays within 0.015 and 0.985 V for inputs from 0 to vref. Inputs slightly outside the span saturate at codes 0 and 255.
* A metastable comparator still gives a legal decision within the 500 ns half cycle, and the register samples before the latch resets.
* kT/C noise of top and ref together is 0.13 mV rms.
* Sleep leakage apart from the latch is far below 1 uA at fast_hot.

Whether the transmission gates conduct enough at mid-rail at slow_cold could not be decided by reading. The dac_transfer bench of the DAC core decides it.

Review of the later changes
---------------------------

Three later changes were reviewed against the plan and the specification by a reviewer who had no part in them: the reference plate held through copies of the plate drivers, the comparator that ends its own integration (with the input PMOS pair at 3 um and the top and ref reset NMOS devices as stacks of two), and the drawn core with its bridge sized from the extraction. We read the circuits, the design notes, the layout script, scripts/bridge_size.py and the benches, and worked the comparator's done logic by hand through sleep, wake, en falling during a decision and a clk_cmp edge with the previous decision held. We then ran `signoff sim` on the tree of the commit "Trial: comparator kick fix on the drawn core": dac_kick at typical, slow_cold, fast_hot and the fast_hot_wcs crossing, dac_decide at slow_cold and fast_hot_wcs, dac_bridge at slow_cold and fast_hot, and cmp_noise at the three corners. dac_kick, dac_decide and dac_bridge simulate the extracted core, the first two with the schematic comparator. adc_dc, adc_wake and adc_sleep were not run. Four probe decks of our own were run and not kept: a copy of dac_kick at slow_cold whose first input is also a quarter LSB above trial 128; the comparator alone at fast_hot with 1 kOhm and 0.8 pF on each input, bisecting its trip point after a 1 and after a 0; the operating point of cmp_noise's .noise run at typical and fast_hot; and the extracted core at slow_cold tracking a step from code 255 to an input of 0.5 LSB for 1.5 us and for 6 us. Capacitances quoted below are from signoff's extraction of the drawn core in those runs.

.. list-table::
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix asked
     - Covered by
   * - cmp_noise no longer measures the comparator at slow_cold and fast_hot. It printed 2.69e7 uV at slow_cold and 4.78e6 uV at fast_hot (369 uV at typical). At the .noise operating point, with clk held high, the new done latch has two stable states. At fast_hot it settles with done_b at 0 V and held at 1.32 V, so clk_int is low and both tails are off. At typical it settles with done_b high and the figure is sound. The model is to take its noise from this bench at each corner.
     - high
     - Hold done_b high for the .noise run as the bench already holds the integration nodes (a noiseless resistor from held to vss, or a .nodeset), and have the deck fail a run whose operating point does not have clk_int high.
     - comparator_noise row at every corner. The deck should print clk_int at the operating point.
   * - The quarter-LSB decision at trial 128 fails at slow_cold, a corner of CI, and at the fast_hot_wcs crossing (ff, 1.32 V, 85 C, passives at wcs). In dac_kick the input a quarter LSB above the trial level left -0.444 mV between top and ref 1 ns before the clk_cmp edge at slow_cold, and -0.339 mV at fast_hot_wcs, and each was decided as a 1 (kick_errors = 1, at 6 us). dac_decide at slow_cold decided its own such input right with -0.454 mV, so the decide_slow_cold row now holds by about 10 uV. A copy of the dac_kick deck with the first input also at 128.25 LSB decided -0.441 mV right at 3 us and -0.444 mV wrong at 6 us, so the threshold sits near -0.44 mV whatever the previous decision. The bench's kick figure at slow_cold is under 0.03 mV, because its 0.5 ns window covers a fraction of an integration that lasts 2 to 3 ns there, so the bench does not show what moves the threshold. dac_kick is not among the benches that `make crossings` runs.
     - high
     - Find and remove the 0.45 mV by which the comparator on the drawn core favours a 1 at slow_cold (the kick over the whole integration, and the rst coupling in the next row). Measure the kick over the integration time of each corner. Add dac_kick to the crossing benches and keep fast_hot_wcs as a row, or list it with its figure.
     - dac_kick at the three corners (kick_errors row, see below) and at fast_hot_wcs through signoff/crossings/kolsar.toml.
   * - The drawn core breaks the rule that top's and ref's reset gates stay identical. The extraction holds 0.78 fF from rst to ref against 0.23 fF from rst to top, and 3.5 fF from rst to top_lsb. Once the gates are off, the rest of rst's fall (0.6 to 0.9 V) moves ref about 0.4 to 0.6 mV further down than top through the extra 0.55 fF, against about 0.86 pF on each node. In dac_kick the two residues of each pair are centred on +0.39 mV at slow_cold, +0.46 mV at typical and +0.57 mV at fast_hot at trial 128, rather than on zero, and that shift uses up half of the quarter-LSB margin in the case above.
     - medium
     - Route rst so that its coupling to top and to ref is equal (and small), for example with a vss shield track between rst and the top-plate tracks in top_switch, and check the pair's centre in dac_kick.
     - dac_kick residue pairs. A row on the centre of the pair could hold it.
   * - The reference plate copies match top's kick path only while top's plates sit on vss. At trial 254 most of top's plates sit on vref behind 4 um PMOS drivers driven at 1.0 V of gate drive and behind the 100 Ohm vref source, while Cr's plate still sits behind 6 um of NMOS at full vdd gate drive. dac_kick reads the kick at trial 254 as 0.368 and 0.419 mV at typical (0.107 LSB), 0.454 and 0.519 mV at fast_hot (0.133 LSB) and 0.553 mV at fast_hot_wcs (0.141 LSB), against 0.11 to 0.18 mV at trial 128. That misses the plan's budget of 0.1 LSB at every code state and corner. At fast_hot the input a quarter LSB above trial 254 left -0.111 mV before the edge and a kick of +0.519 mV on top of it, so its right decision no longer rests on the residue.
     - medium
     - Bring the kick at trial 254 under 0.1 LSB at every corner, for example by decoupling vref on the core so that its source resistance leaves top's kick path, or by holding part of Cr's plate at vref through PMOS copies so that ref lags as top does at both ends of the code. Hold the kick to the budget in a project row.
     - dac_kick (kick_lsb) at the three corners and at fast_hot_wcs.
   * - dac_kick gates nothing. No row in signoff/kolsar.toml reads kick_errors or kick_lsb, so a wrong quarter-LSB decision at trial 128 or 254 passes CI at every corner. benches/dac_kick.sp.orig, a leftover of the bench before its comparisons were rewritten with gt, is committed beside it.
     - medium
     - Add project rows for kick_errors (at most 0) and kick_lsb (at most 0.1 LSB) and remove the .orig file.
     - CI, once the rows exist.
   * - The input PMOS pair at 3 um raised the comparator's noise estimate at typical from 307 uV to 369 uV (PMOS pair), above the plan's 0.3 mV. The SNDR budget of 48.5 dB was set with 0.3 mV.
     - low
     - Recompute the SNDR budget with the new figures once cmp_noise reads right at every corner, or restore the pair's transconductance in another way than its width.
     - sndr row through the model.
   * - adc_sleep checks latch_p, latch_n, cmp and out_bar only. The done latch (held, done_b) and the nodes set_b, clear_b and decided are new and are not read, so the bench's check that every latch sits at a rail in sleep no longer covers every latch. By hand they are at rails with en low, but no run shows it.
     - low
     - Add held, done_b, set_b, clear_b and decided to the nodes that adc_sleep checks.
     - sleep_current row at fast_hot.
   * - The inverter that makes en_bar (xen_p, xen_n) now drives nothing, since the NOR latch that used it is gone.
     - low
     - Remove it.
     - Reading.
   * - The design notes lack the entry that the comparator change names for its case ("Comparator kick and top leakage near full scale at fast_hot"). The entry "High inputs one code low at fast_hot" still says that stacked reset NMOS devices were tried and not kept, while top_switch and the layout now have them.
     - low
     - Bring the note onto the tree with the change and update the older entry.
     - Reading.

Cases that held
---------------

* The done logic cannot lock. held and done_b form a latch that only clk low releases, so done_b is high again at every falling clk_cmp edge whatever the stages did.
* A clk_cmp edge with the previous decision held does not fire done. decided needs latch_p or latch_n high, and both sit at vss while the second stage is in reset. A decision equal to the held one ends at the first inverter crossing, and an opposite one only once the SR latch has flipped.
* A metastable second stage does not end the phase early. With latch_p and latch_n both above the inverters' threshold, set_b and clear_b are both low, out and out_bar are both high, and decided stays low until the stage resolves.
* With en low every node of the done logic and the SR latch is set (out low, out_bar, set_b, clear_b, done_b high, held and decided low), from power-up and after en falls during a decision.
* The decision is held until the register samples it. After the reset set_b and clear_b are both high and only en clears the NAND latch.
* The comparator alone at fast_hot trips at -1.8 uV after a 1 and at -7.2 uV after a 0, so the order of decisions moves its threshold by 5.4 uV, far below its noise. cmp_offset starts every decision from a cleared latch and so measures only the second case.
* The noise estimate's method still applies to a stage that resets after the decision, once its operating point is right. In cmp_noise's transient both pairs' intermediate nodes reach mid-supply before the reset at every corner (integration times of 0.89 and 0.95 ns at typical, 1.87 and 2.99 ns at slow_cold, 0.51 and 0.48 ns at fast_hot), so the integration time that sets the noise bandwidth is unchanged.
* The stacked reset NMOS devices settle top and ref. On the extracted core at slow_cold behind 1 kOhm, after a step from code 255 to an input of 0.5 LSB, top minus ref held after 1.5 us of tracking differs from that after 6 us by 4e-5 LSB.
* Top and top_lsb are kept off the bottom-plate lines. The extraction holds 3.9, 1.9, 0.9, 0.48 and 0.48 fF from bm3, bm2, bm1, bm0 and bs to top, about 0.48 fF per unit, which scales with each bit and is a gain term. The one path out of proportion is 0.11 fF from bl2 to top, 0.04 LSB on that bit. top_lsb takes 3.5 fF from rst, a code-independent offset, and top and ref share 22.4 fF, which attenuates the residue by about 5%.
* bridge_size.py counts every capacitance on top_lsb but that to top as Cp, including the 7.4 fF to the LSB bottom plates, which matches the total that the formula needs. dac_bridge on the extraction read -0.032 LSB at slow_cold (wcs) and +0.027 LSB at fast_hot (bcs), centred within the 0.05 LSB row. The bridge's own mismatch (0.18% for its area) moves each carry of 16 codes by about 0.025 LSB, small against the random DNL of the plan.

After this review the findings were taken up as follows, each checked with `signoff sim` at the corners named:

* cmp_noise holds done_b high through a noiseless resistor in its .noise operating point, as it holds the integration nodes, and reads 369, 252 and 491 uV at typical, slow_cold and fast_hot. The deck does not yet print clk_int at the operating point.
* The quarter-LSB decision at slow_cold is still open. The rst coupling was lowered to 0.19 fF to top and 0.43 fF to ref, and an order of the tracks that centred the residue pair moved the threshold with it, so dac_decide then failed and that order was taken back (design notes, quarter-LSB decisions on the drawn core). kick_decisions is a row of signoff/kolsar.toml and is listed in signoff/pending at slow_cold. dac_kick is among the benches of `make crossings`. The kick is still averaged over the first 0.5 ns.
* The kick at trial 254 reads 0.097 LSB at fast_hot and 0.041 LSB at typical on the drawn core as drawn now. Neither vref decoupling nor PMOS copies on Cr's plate was tried, and kick_lsb has no row.
* benches/dac_kick.sp.orig was never on the main tree.
* The noise estimate at typical stays at 369 uV, above the 0.3 mV of the SNDR budget. The budget is to be recomputed with the model.
* adc_sleep now also checks held, done_b, set_b, clear_b and decided, and read 0.189 uA with every node at a rail at fast_hot.
* The unused en_bar inverter stays. Without it, the load on en changes so little that only the quarter-LSB decision at slow_cold, which sits within about 10 uV of its threshold, can notice, and CI's dac_decide at slow_cold then decided that input as a 1 and gave no figure. The same run with the inverter restored decided it in 2.02 ns. This margin is the open fault of the second row above.
* The design note on the comparator kick is on the tree, and the older note on high codes at fast_hot says where its cause was found.

Review of the drawn converter
-----------------------------

The converter with its drawn DAC core, model, logic flow and datasheet was read and probed after it landed: every circuit and bench, the layout script with its extraction, the model and its parameter bench, and the pending list. Each finding below was taken up in the next change, and the last column names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - Failing case
     - Fix
     - Run that covers it
   * - The drawn core put +0.39 mV between top and ref when rst fell and +0.54 mV at the first trial with a zero residue (schematic core +0.008 and +0.025 mV). rst coupled 0.433 fF to ref and 0.187 fF to top, rst_b 0.360 and 0.427 fF, sample 0.181 and 0.049 fF. This offset was behind the wrong quarter-LSB decision at fast_hot, the residue of -0.229 mV at trial 128.
     - top_switch redrawn as two mirror halves with top and ref on one track, rst and rst_b an adjacent pair behind vss, vss beside every line that top, ref or top_lsb share a cell with. Every switching net now couples to top and to ref equally within 0.017 fF. The zero-residue offset is within 0.05 mV of the schematic's at typical and slow_cold, and 0.063 and 0.082 mV from it at fast_hot, where the extracted core (+0.018 and -0.028 mV) sits nearer zero than the schematic (+0.081 and +0.054 mV).
     - scripts/coupling_table.py on the extraction and dac_balance at three corners (design notes, couplings of the drawn core). kick_decisions in CI.
   * - Bottom-plate tracks ran bare under the top-plate straps, a bl2 unit beside the bridge coupled 0.107 fF to top, and top_lsb ran 30 um beside vs (3.51 fF).
     - A metal4 vss sheet under each strap between the rows, metal5 vss lines on both sides of the bridge, and top_lsb between vss lines. bl2 to top is now 0.000 fF and vs to top_lsb 0.023 fF. scripts/bridge_size.py counts every coupling from a bottom plate to top, ref and top_lsb, and the bridge is its size with no hand trim.
     - bridge_error in signoff/dac.toml (-0.004, +0.012 and -0.023 LSB in the runs of the design notes).
   * - The model was compared with the transistors only on code centres, and carried one fixed threshold, while the threshold in the core moved with the code state. Thresholds were also set by the simulator's time step.
     - Every bench that resolves a threshold holds the step to 20 ps through each decision with breakpoints (a 10 ps run moved no figure by a tenth of its limit). core_thresholds takes the in-core threshold at seven code states from one staircase run a corner and the transition levels at the six major carries as T = vin + (r - theta)/a, and the model gives its own from its equations. The threshold's code dependence was the comparator's kick through the plate up-drivers and the vref source, so the up-driver is now 8 um and the core holds 10 pF on vref. kick_spread is met at every corner. model_transitions is met at typical and slow_cold and missed at fast_hot by 0.009 LSB, where the threshold in the core sits 0.2 to 0.3 mV from the comparator's own; it stands in signoff/pending with three attempts.
     - kick_spread and model_transitions (core_thresholds) and kick_decisions at every corner in CI, the half-step pairs in the design notes.
   * - The comparator's noise estimate summed the input pairs only.
     - The second stage is held at its release point and its noise is referred to the input through the first stage's gain, measured in the same run. cmp_noise is written from the model's comparator deck, so both use one estimate. The model's deck also holds its step to 0.02 ns and bisects the threshold to 20 uV.
     - comparator_noise and sndr_stretch in CI.
   * - CI took 46.5 minutes, because model_agree repeated adc_dc's transistor conversions at every corner.
     - adc_dc converts the 16 inputs with the transistors and then with the model, in four decks side by side. model_agree is gone. adc_wake's three codes, core_thresholds' three staircases and adc_power's two logic settings run side by side, cmp_offset fires its clock once its inputs are set, the two sign-off configurations run side by side, and the bridge fault aims at the model's DNL with nominal devices.
     - CI's wall time in the README (26 min 8 s).
   * - The co-simulated decks needed rshunt=1e12 to reach an operating point at slow_cold, and three scripts each started ngspice and scanned its log.
     - d_cosim holds every output low until its first step, so rst was low at the operating point and top, ref and top_lsb floated. rst now crosses the bridge inverted, and the decks need no rshunt. scripts/ngspice_run.py starts every ngspice run of the benches' scripts and judges its log.
     - adc_dc and adc_wake at slow_cold.
   * - top_lsb dipped to -0.224 V at typical and -0.30 V at slow_cold, below the plan's -0.03 V.
     - The dip comes at the start of tracking, while rst holds top_lsb's reset NMOS on, from the break-before-make skew of dac_switch. While top_lsb floats it stays above -0.060 V and the reset NMOS passes at most 0.0086 LSB. Rows bound the floating minimum at -0.28 V and the charge at 0.02 LSB. The skew itself is not changed.
     - lsb_dip at every corner (top_lsb_min, top_lsb_leak).
   * - make test failed on a fresh clone with "No module named pytest", the README opened with layout before results, and the docs disagreed in places (the noise method, the pending record, superseded notes, "where en falls").
     - make makes build/venv from requirements.txt for every target that runs Python, the README opens with the design and its results, the datasheet carries the budget table, and the notes say where they were superseded.
     - make sim and make test as first commands on a fresh clone with an empty HOME.

Review of the balanced core
---------------------------

The balanced core (mirrored top switch, shielded rst pair, 8 um plate up-driver and 10 pF of vref decoupling), its threshold benches, the merged adc_dc bench and the documents were read and probed after they landed. A DC set and six carries kept apart from the project were run at three corners. The plan item for the reference and ground network that followed was then reviewed against the specification, and its five findings are the last five lines below. Each finding was taken up in the next change. Figures in the last column come from the CI run named in the README (SIGNOFF PASS for both configurations) unless the line names another run.

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - Failing case
     - Fix
     - Run that covers it
   * - The vref decoupling reached the MSB up-drivers through thin metal3 and metal4 tracks, about 81 ohm to d7 and 110 ohm to d5, and the capacitance-only extraction put it ideally on vref. With the track resistance added, the typical staircase read kick_spread 0.054 LSB (0.009 as extracted). Its 10 um channels lost most of their capacitance above 100 MHz.
     - vref is strapped on topmetal1 along every switch row and joined on topmetal2, with a via stack at every up-driver. The decoupling is 96 fingers of 4.2 um by 2 um beside the middle and bottom rows (9.71 to 10.04 pF over the corners, 0.115 uA of leakage at fast_hot). In the kit's NQS model one drawn device keeps 0.77 of its 1.02 pF at 1 GHz, where a 10 um device kept 0.37 of 1.28 pF. layout/dac.py computes every path from the drawn shapes: from the vref pin, 168.9 ohm to d0 and 230.3 ohm to the decoupling before, at the kit's high-end values, and 3.03 and 3.97 ohm now.
     - vref_path 3.97 ohm (at most 10). make thresholds_paths with the drawn network added as resistors: kick_spread 0.008, 0.011 and 0.026 LSB at typical, slow_cold and fast_hot, with no decision against its threshold (design notes). The CI run read 0.008, 0.015 and 0.027 LSB as extracted.
   * - The vss rails of the three switch rows met only at their left ends, through one 0.3 um metal2 line, so the reference-plate drivers sat 40 to 60 ohm from the row-0 down-drivers. No run saw it.
     - Every row has a topmetal1 vss strap over its rail with a via stack beside every down-driver and under the reference-plate drivers, and four topmetal2 lines join the straps at both ends of the rows and under both arrays. The worst path went from 113.8 to 3.63 ohm at the high-end values.
     - vss_path 3.63 ohm (at most 10), and the staircases above.
   * - The model's nominal runs kept comparator noise and kT/C. dnl_nominal then measured noise (0.16, 0.10 and 0.19 LSB against a static DNL of the extracted array of 0.017 to 0.039 LSB), and adc_dc's model codes differed from the noiseless transistors at code edges.
     - The model runs without noise whenever it draws no mismatch (dnl_nominal, adc_dc's model codes, core_thresholds). The nominal ramp has 700 hits a code, and dnl_nominal is bound at 0.05 LSB, the static solve's 0.039 LSB at fast_hot plus the measurement's resolution, with the reason beside the row.
     - dnl_nominal 0.017, 0.029 and 0.039 LSB. model_agreement 0 at every corner. bridge_one_unit still caught at 1.05 LSB.
   * - The pending row for model_transitions at fast_hot blamed the comparator's in-core threshold, which explains 0.058 to 0.096 LSB of the 0.118 LSB. The remainder grows with the code, from 0.063 LSB at the lowest of six further carries to 0.126 LSB at the highest.
     - The remainder is the off plate drivers' leakage into the input bus while tracking, which leaves the plates up to 51 uV from the source at fast_hot. The model samples vin less that drop, fitted as a cubic from an operating-point run of the tracking core at each corner, and takes the comparator's threshold from a bench of the comparator on the extracted core at trial 128, run once a corner. The datasheet gives the input current.
     - model_transitions 0.013, 0.017 and 0.031 LSB, taken off signoff/pending.
   * - adc_dc failed at slow_cold on the DC set kept apart, because wrdata printed two time points as one number and the table reader rejected a time column that does not rise.
     - Every deck that writes a table sets numdgt in its control block for 17 significant digits (``.options numdgt`` did not reach wrdata in ngspice 45), the reader keeps its check, and tests read a table whose two times are equal at the default precision and one at the decks' own.
     - adc_dc and adc_wake at every corner, and make test.
   * - The staircase runs with a 0.1 ns clk_cmp edge, while the design notes called 0.1 ns an attempt and said that the staircase keeps 2 ns, and the pending row listed it as an attempt.
     - The notes say that the staircase runs the 0.1 ns edge. The pending row is gone with the row.
     - Reading.
   * - A staircase starting at trial 224 or 248 at fast_hot stopped on a singular-matrix warning at its operating point, at node xvcm.ru1.
     - Every staircase starts in the tracking state (sample and rst high), so that vs, which floated behind the off sample switch and pass gates, follows vin at the operating point. One of the three starts at trial 240.
     - core_thresholds at every corner. A sweep of 765 starts at fast_hot found no warning with the new start and 5 with the old (design notes).
   * - Documents: make sim's summary cut off after 14 codes, and the README named values.csv, which holds three rows, for the full list. make sim printed nothing for minutes. The top_lsb bound stood at -0.03 V in the datasheet's budget and -0.28 V in the row, the schematic bridge was 5.72 by 5.715 um and the drawn one 5.725 by 5.715 um, the up-driver's comment said twice the down-driver, the datasheet's budget table missed its sleep, noise and comparator-power lines without a remark, and this file's figures predated the CI run.
     - make sim ends with every code of the transistors and the model, read from the bench's own log, which the README names. The datasheet gives the row's top_lsb bound and the CI run's figure on every budget line that it misses, the schematic bridge is 5.725 by 5.715 um, and the up-driver's comment says four times. make sim still prints nothing while signoff runs, after a line that gives its duration.
     - make sim on a fresh clone with an empty HOME (6 min 22 s, all 16 codes of both exact). Reading.
   * - A noiseless dnl_nominal is still a code density at 70 hits a code, so with the static pattern it reads up to 0.031 to 0.047 LSB, and a bound at the static solve fails.
     - 700 hits a code in the nominal run only, which reads the static solve within 0.002 LSB, and a bound of 0.05 LSB.
     - dnl_nominal, as above.
   * - The staircase's singular matrix was put on vcm_gen's divider in sleep, but the staircase holds vcm_en high from its start. What floated at that operating point was top, ref, top_lsb, vs and vcm_gen's fast leg, since every control line started low.
     - The floating node is vs. Starting from the sleep levels (rst high) left the warning as frequent, in a sweep of 255 starts, so the staircase starts in the tracking state, and a test holds one staircase starting at trial 240.
     - core_thresholds at every corner, make test.
   * - The suspects for the fast_hot remainder (vref droop, plate settling, the model's weights) do not fit its sign, growth and corner. The off 2 um down-drivers of the five MSB-side plates leak a few nA each from vs at fast_hot through the sample switch, pass gates and 1 kOhm source, about 30 to 60 uV, which does.
     - Probed at every sampling instant with the source at 1 kOhm and at 1 mOhm: -11 uV at the 15/16 carry and +48 uV at 239/240. The up-drivers push current in at low inputs and the down-drivers draw it out at high ones, and most of the drop is across the sample switch. The model gains the term at each corner, and the datasheet gives the input current (-17.6 to +18.3 nA at fast_hot).
     - model_transitions, as above.
   * - An out-of-range input as a deck of its own costs about 37 CPU-minutes at three corners and takes CI past 30 minutes.
     - Each out-of-range input is to be the conversion just before an existing DC input of adc_dc. The out-of-range codes belong to the step that draws the rest of the core and are not built yet.
     - None yet.
   * - A 10 ohm path bound held only in the design notes leaves CI blind to a later drawing that brings 100 ohm back.
     - The layout script prints its worst vref and vss path resistance, held at 10 ohm by rows of the project's own.
     - vref_path and vss_path in CI (the bench ref_paths, seconds of CPU).

Reading of the datasheet
------------------------

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - Failing case
     - Fix
     - Run that covers it
   * - en high while vdd rises can give a wrong first code. At slow_cold the noise estimate integrates the PMOS pair past the decision.
     - The datasheet states both, and the deck's comment says what it does.
     - Reading.

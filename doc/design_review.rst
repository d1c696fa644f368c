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

This change was simulated but has not had an independent review.

Cases that held
---------------

* Cb = (16 Cu + Cp)/15 gives each LSB unit exactly a sixteenth of an MSB unit for any Cp, and the sampled weight is exactly 256 LSB.
* The top plate stays within 0.015 and 0.985 V for inputs from 0 to vref. Inputs slightly outside the span saturate at codes 0 and 255.
* A metastable comparator still gives a legal decision within the 500 ns half cycle, and the register samples before the latch resets.
* kT/C noise of top and ref together is 0.13 mV rms.
* Sleep leakage apart from the latch is far below 1 uA at fast_hot.

Whether the transmission gates conduct enough at mid-rail at slow_cold could not be decided by reading. The dac_transfer bench of the DAC core decides it.

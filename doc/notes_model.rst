Noiseless nominal model
-----------------------

The transistors are silent in a transient, so the model's comparator noise and kT/C belong only to the rows over mismatch samples (dnl, inl and sndr). scripts/model.py now turns both off whenever it draws no mismatch, which covers dnl_nominal (the model bench without a seed), adc_dc's model codes and core_thresholds, which had set them to zero itself.

dnl_nominal is a code density, so without noise each code still reads up to one hit off. We ran the nominal model at each corner with 70 and with 700 ramp samples a code (model bench, `--samples 0`, extracted DAC core):

===========  ================  ================  ================  ===========
Corner       70 a code, noisy  70 a code, quiet  700 a code, quiet Static solve
===========  ================  ================  ================  ===========
typical      0.157             0.014             0.017             0.017
slow_cold    0.10 (CI)         0.029             0.029             0.027
fast_hot     0.19 (CI)         0.043             0.039             0.039
===========  ================  ================  ================  ===========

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

KOLSAR 8-bit SAR ADC
====================

KOLSAR is an 8-bit successive-approximation ADC macro for IHP SG13G2, built in sg13_lv MOS and cap_cmim. It converts a single-ended input between vss and vref (1.0 V) at 100 kS/s from a 1 MHz clock, ten clock cycles a conversion, and runs from a vdd of 1.08 to 1.32 V over -40 to 85 C. While en is low its analog blocks are off and the outputs are held low, so it suits a battery microcontroller that converts in bursts.

The DAC is a split capacitor array, 4 + 4 bits, with a bridge capacitor between the two halves. The input is sampled on the bottom plates of the MSB side while the top plate is held at a common-mode voltage vcm near vref/2, so the transfer is set by capacitor ratios and the comparator always decides small residues at the same common mode. The bridge is drawn to (16 Cu + Cp)/15, with Cp taken from the extraction of the drawn core.

Block diagram
-------------

::

               vin ──[sample_switch]── vs ─┐
                                            │     ┌──────────── dac ─────────────┐
      vref ─────────────────────────────────┼─────┤ 9 x dac_switch   top_switch  │── top ──┐
                                            │     │ cdac: 8 4 2 1 cs │ 8 4 2 1 Cb│── ref ──┤
      vcm_gen ── vcm ───────────────────────┴─────┤                              │         │
                                                  └──────────────────────────────┘   comparator
                                                                                            │ cmp
      clk, en ──► sar_logic ── sample, rst, d[7:0], clk_cmp, cmp_en, vcm_en, vcm_fast ◄─────┘
                       │
                       └── dout[7:0], done

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Function
   * - sample_switch
     - Transmission gate from vin to the bottom-plate bus vs
   * - dac
     - The drawn core. The split array with its bridge and a reference capacitor Cr, nine bottom-plate switches, top_switch, which resets top and ref to vcm and top_lsb to vss, and 10 pF of decoupling on vref
   * - vcm_gen
     - Switched rhigh divider at vref/2 with 10 pF of MOS decoupling and a fast-start leg for the wake-up
   * - comparator
     - Double-tail dynamic comparator, top against ref, with an SR latch that holds the decision
   * - sar_logic
     - Sequencer, enable synchroniser and successive-approximation register (SystemVerilog, kit standard cells)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - supply
     - Ground
   * - vref
     - input
     - Reference, 1.0 V. It sets the full scale and feeds the DAC's plate drivers and vcm_gen
   * - vin
     - input
     - Analog input, vss to vref
   * - clk
     - input
     - 1 MHz conversion clock
   * - en
     - input
     - Asynchronous enable, active high. Low clears the logic and puts the analog blocks to sleep. The logic has no power-on reset, so en must be low until vdd is up
   * - dout[7:0]
     - output
     - Result of the last conversion, valid from the rising edge that raises done
   * - done
     - output
     - High for one clock cycle when a new result is on dout

Conversion timing
-----------------

A conversion takes ten clock cycles. The input is sampled at the falling clock edge in cycle 1, when rst opens the top-plate switch, and the eight decisions are taken at the falling edges of cycles 2 to 9. The result and done are updated by the rising edge that starts the next conversion's cycle 0.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Cycle
     - clk high
     - clk low
   * - 0
     - dout and done updated, sample and rst high
     - Tracking
   * - 1
     - Tracking
     - rst falls, which is the sampling instant
   * - 2
     - sample falls, trial code 1000 0000
     - Comparator decides bit 7
   * - 3 to 9
     - Previous bit stored, next trial code set
     - Comparator decides bits 6 to 0

The sampled charge is set when rst falls. sample falls half a cycle later, so the charge injection of the input switch does not reach the top plate. vin must settle to within a quarter LSB while sample is high, which a source of 1 kOhm does at every corner.

en is synchronised in two stages. After en rises, the first conversion tracks for six more cycles with vcm_fast high, so that vcm settles before the first sampling instant. That instant comes 8.5 to 9.5 us after en rises, depending on where en rises in the clock cycle, and the first done follows 8.5 us later, and it always carries a real result, never the cleared register. When en falls, every register is cleared at once, sample, clk_cmp and every plate driver go low and rst goes high, so top, ref and top_lsb are held at defined levels during sleep. A conversion cut short by en is lost and done does not rise for it.

With en high while vdd comes up, the first done can carry a wrong code.

Electrical characteristics
--------------------------

Every figure below comes from the CI run of the commit named in the README's results, at the corners of the table (typical: tt, 1.20 V, 27 C; slow_cold: ss, 1.08 V, -40 C; fast_hot: ff, 1.32 V, 85 C; vref 1.0 V throughout). The source column says whether a figure comes from the transistors, with the DAC core as its capacitance-only extraction and the other analog blocks as schematics, from the schematic comparator alone, or from the real-number model. The model takes its capacitors from the same extraction and its comparator from the same corner and mismatch sample, and its figures are the worst of 30 fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 10 24

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
     - Unit
     - Source
   * - Resolution
     - 8
     - 8
     - 8
     - bit
     -
   * - Conversion rate, 1 MHz clock
     - 100
     - 100
     - 100
     - kS/s
     -
   * - Input range
     - 0 to vref
     - 0 to vref
     - 0 to vref
     - V
     -
   * - DC code error, 16 inputs at code centres
     - 0
     - 0
     - 0
     - LSB
     - transistors (adc_dc)
   * - Code error of the first conversion after a wake
     - 0
     - 0
     - 0
     - LSB
     - transistors (adc_wake)
   * - DNL, worst of 30
     - 0.27
     - 0.27
     - 0.29
     - LSB
     - model
   * - DNL, nominal devices, no noise
     - 0.017
     - 0.029
     - 0.039
     - LSB
     - model
   * - Endpoint INL, worst of 30
     - 0.23
     - 0.21
     - 0.23
     - LSB
     - model
   * - SNDR, sine at -0.3 dBFS, lowest of 30
     - 48.5
     - 48.9
     - 48.0
     - dB
     - model
   * - ENOB, lowest of 30
     - 7.76
     - 7.83
     - 7.68
     - bit
     - model
   * - Offset, range over 30 samples
     - -2.9 to 1.9
     - -3.6 to 1.8
     - -2.0 to 2.5
     - LSB
     - model
   * - Gain error, range over 30 samples
     - -0.12 to 0.09
     - -0.14 to 0.11
     - -0.17 to 0.10
     - LSB
     - model
   * - Model against transistors, 16 inputs
     - 0
     - 0
     - 0
     - LSB
     - model and transistors
   * - Quarter-LSB decision time
     -
     - 2.20
     -
     - ns
     - transistors (dac_decide)
   * - Comparator offset before trim, sigma of 30
     - 3.4
     - 4.0
     - 3.7
     - mV
     - schematic comparator
   * - Comparator noise, estimate from .noise, input pairs and second stage
     - 425
     - 276
     - 556
     - uV rms
     - schematic comparator
   * - kT/C noise of top against ref
     - 95
     - 81
     - 109
     - uV rms
     - model
   * - Total power at 100 kS/s, logic included
     - 2.29
     -
     -
     - uW
     - transistors (adc_power)
   * - Reference load, average
     - 0.73
     -
     -
     - uA
     - transistors (adc_power)
   * - Sleep current of the analog blocks
     -
     -
     - 0.333
     - uA
     - transistors (adc_sleep)
   * - vcm against vref/2 at the first sampling instant after a wake
     - 5.5
     - 3.9
     - 7.5
     - mV
     - transistors (vcm_wake)
   * - Input current while tracking, vin from vss to vref
     - -1.8 to 0.45
     - -0.14 to 0.05
     - -17.6 to 18.3
     - nA
     - transistors (model bench, nominal run)
   * - Resistance from the vref pin to any up-driver or decoupling strip, and along vss between the plate drivers
     - 3.97, 3.63
     -
     -
     - ohm
     - drawn DAC core (ref_paths), kit's high-end values

The input is sampled on 16 units of cap_cmim, 0.74 pF by the kit's capacitor law, plus the bottom-plate bus and the switches. It must be driven from 1 kOhm or less. Behind 1 kOhm the bus settled to within 0.02 LSB in the tracking time in dac_transfer, run once at each corner crossing (see the README). While it tracks, the off plate drivers of the five sampled plates leak into the bus, so the input draws the current in the table above, which changes sign across the range. At fast_hot it leaves the plates up to 51 uV from a 1 kOhm source (0.013 LSB), mostly across the sample switch, and the model samples vin less that drop. The reference supplies the plate charge of the array and the vcm_gen divider, which together draw the average current above, in pulses at each trial. The comparator's offset is not trimmed and moves the whole transfer, which is the offset row above. The comparator's input-referred noise is an estimate from small-signal noise analyses, because ngspice has no periodic noise analysis and its devices make no noise in a transient. Each input pair is held halfway through its integration with the clock high, its noise referred to the input is integrated from 100 kHz to 1/(2T), where T is the time from the clock edge to its intermediate nodes at mid-supply, and the worse pair is taken. At slow_cold the PMOS pair's nodes reach mid-supply only after the comparator has decided, so this estimate leaves out part of that pair's noise there. The second stage is held at the release point, where the first stage's nodes pass mid-supply, and its noise referred to a release device's gate is integrated up to 1/(2T2), where T2 runs from the release point until the latch nodes reach mid-supply. The first stage's gain to the release point, about 5, is measured in the same run from two decisions a quarter LSB either side of the threshold and refers the second stage to the input. The two stages add in power. cmp_noise runs this deck with nominal devices (the comparator noise row above). The model runs the same deck for each of its mismatch samples and adds the sample's own estimate to each decision, so the SNDR rows use that per-sample figure, which lies within a few percent of cmp_noise at each corner.

The DAC core measures 210.0 um by 182.5 um (38,322 um2). vref is strapped on topmetal1 along every switch row and vss likewise, and 10 pF of decoupling in 2 um fingers sits beside the middle and bottom rows, so the reference pin reaches every plate driver through at most 4 ohm. The logic, placed and routed by the PDK's stock OpenROAD flow, holds 160 cells on a die 122 um square, with no routing violation, setup slack of 97.4 and 98.7 ns and hold slack of 0.41 and 0.14 ns at the slow and the fast Liberty corner with a 5% derate.

Open rows
---------

No row is open, and signoff/pending is empty. The stretch row for SNDR, which gates nothing, read 48.009 dB in the lowest of the 30 samples at fast_hot against its 48 dB.

Design budgets
--------------

We split each row of the specification into block budgets before the circuits were drawn. The docs cite these where a figure is held against a budget rather than a limit. Where the CI run of the README's results (the commit "Place no topvia2 or via cut in a box too small to hold one") misses a budget, the line gives that run's figure. Each of these misses is within the limit of its row.

.. list-table::
   :header-rows: 1
   :widths: 36 16 48

   * - Quantity
     - Limit
     - Budget
   * - DC code error, nominal devices, every corner
     - 1 LSB
     - 0.5 LSB, with a systematic offset within 1 mV and a gain error within 0.1%
   * - First conversion after enable
     - 1 LSB
     - vcm within 100 mV of vref/2 and slewing less than 20 uV/ns at the first sampling instant
   * - Decision time, quarter LSB, slow_cold, extracted DAC
     - 10 ns
     - 5 ns over a common mode of 0.3 to 0.8 V
   * - Comparator kick, top against ref, during integration
     - none
     - 0.1 LSB at every code state and corner
   * - DNL, worst of 30 mismatch samples
     - 0.5 LSB
     - 0.31 LSB random and 0.05 LSB from the bridge and Cp
   * - Endpoint INL, worst of 30
     - 1 LSB
     - 0.3 LSB
   * - SNDR, model, worst of 30, sine at -0.3 dBFS
     - 46 dB (48 dB stretch)
     - 48.5 dB, from 1.13 mV rms of quantisation, 0.3 mV rms of comparator noise and 0.15 mV rms of kT/C. Missed in the CI run: 48.0 dB at fast_hot (model), with comparator noise of 425 uV rms at typical and 556 uV rms at fast_hot (schematic comparator)
   * - Total power at typical, 100 kS/s
     - 5 uW
     - 2.5 uW: logic 1.2, vcm_gen 0.6, comparator 0.15, DAC from vref 0.1, drivers and leakage 0.4. Missed in the CI run by two parts: comparator 0.346 uW and DAC from vref, with its decoupling, 0.182 uW (transistors, adc_power). The total was 2.29 uW
   * - Sleep current at fast_hot, analog blocks
     - 1 uA
     - 0.3 uA, with every latch at a rail. Missed in the CI run: 0.333 uA (transistors, adc_sleep)
   * - Lowest top_lsb while it floats (rst low)
     - none
     - -0.28 V (row top_lsb_min), at which a dip held for 1 ns passes 0.01 LSB through the reset NMOS at fast_hot, and at most 0.02 LSB of charge through that NMOS (row top_lsb_leak). The plan's -0.03 V was the lowest level that it worked out for top_lsb while holding, before the dip at the start of tracking was seen
   * - Input bus and top-plate switches
     - none
     - settle to 0.25 LSB within 1 us behind 1 kOhm, with a bus time constant under 20 ns
   * - vref from its pin to every up-driver and the decoupling, vss between the plate drivers
     - none
     - 10 ohm at the kit's high-end sheet and via resistances (rows vref_path and vss_path), since the capacitance-only extraction does not see it

Figures
-------

The plots below were made by scripts/datasheet.py from the same CI run's 30 model runs at typical and its power run, and the layout from the drawn core. ``make datasheet`` makes them again from fresh runs of the two benches at typical. The DNL and INL plot shows every sample in grey and the one with the worst DNL in colour. The spectrum shows the sample with the median SNDR and the one with the lowest.

.. image:: datasheet_linearity.png

.. image:: datasheet_spectrum.png

.. image:: datasheet_power.png

.. image:: dac_layout.png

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

The first converter run at typical gave every one of the 16 codes one LSB low but code 19. The residues at the comparator were right, and the comparator decided -1.9 mV as a 1. At the clock edge the comparator's tails kick both inputs by about 8 mV in common mode. ref takes this straight into Cr, while top takes it through the bottom plates, whose drivers (a 1 um PMOS and a 0.5 um NMOS) let the 8 Cu plate follow for a nanosecond or two. For that time top moved about 2 mV more than ref, right while the first stage integrated. The drivers are now 4 um and 2 um. The differential kick 1 ns after the edge fell to 0.1 to 0.5 mV at typical and below 0.1 mV at slow_cold, in runs of a single conversion of a 2.5 LSB input. A replica of the drivers on the bottom plate of Cr gave a similar result and remains an option for the drawn array.

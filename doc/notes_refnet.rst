Reference and ground network of the drawn core
==============================================

Every switch row now carries a topmetal1 vref strap, 9 um wide, over its PMOS band and a topmetal1 vss strap, 3.95 um wide, over its rail. Each up-driver (xup of dac_switch) reaches the vref strap through a via stack on its source strip, which is widened to 0.7 um and holds two columns of 19 cuts from via1 to via4 and 9 topvia1 cuts. Each down-driver (xdown) and each of the three reference-plate drivers reaches the vss strap through a stack on the rail, whose metal1 grows down into the gap below the row to hold four rows of via1 (56 cuts a level beside a down-driver, 76 under the reference-plate drivers). Topmetal2 lines 4 um wide cross the rows: four join the vss straps (at x = -3, 70, 110 and 149 um, so at both ends and under both arrays), and one at x = 130 um joins the vref straps. The vref pin is the label on that line where it crosses the middle row's strap. The rows' old metal3 vref tracks and their metal2 vss join at the left stay in place, in parallel.

The decoupling sits right of the middle row (eight devices in two pairs of rows, two devices along each row with an n-well tie column before, between and after them) and right of the bottom row (two devices, one pair). Each device is a row of 2 um fingers 4.2 um wide, with 9 fingers right of the middle row and 12 right of the bottom row, 96 fingers and 806 um2 of gate in all. Every source and drain strip is widened to 1.2 um over the gates' edges and rises through its own via stack (30 cuts a level, 5 topvia1 cuts) to a topmetal1 plate over the block, which joins the row's vref strap. The gates of a pair meet across a 2.4 um gap on a metal1 vss bus that drops to the row's rail. Cr's plate line used to rise through the middle row's decoupling, so it now steps left in the gap above the bottom row and rises in the n-well gap between the middle row and its decoupling.

Computed path resistance
------------------------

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
----------------------------------------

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
--------------------------------

`make thresholds_paths CORNER=...` writes the reduced network (`layout/dac.py --network build/paths/network.json`), and runs core_thresholds with KOLSAR_PATHS set, so that scripts/core_thresholds.py runs its staircases on a copy of signoff's netlist made by scripts/path_netlist.py. In the copy each up-driver's source, each down-driver's and reference-plate driver's vss terminal and each decoupling finger sits on a node of its own, and the vref and vss networks, reduced exactly to the port and those nodes, are added as resistors at the high-end values at every corner. The three reference-plate drivers are identical, so they take the plate nodes in the order of the extraction, and so do the fingers, as many to each node as the drawing puts there. The model half of core_thresholds still reads signoff's own netlist. The run is outside CI. Figures, extracted DAC core with the schematic comparator, sample_switch and vcm_gen:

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
---------------------------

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
-------------------

Kit PCells racing in the temporary folder
  signoff sim ran ref_paths at three corners side by side, and one run stopped while importing the kit's PCell library with a missing /tmp/via_stack_code_pre.py. The library writes its preprocessed modules under fixed names in the temporary folder and removes them afterwards, so two drawings at once race. layout/dac.py now gives the library a temporary folder of its own for each run. The same race could hit make check, where the faults of both configurations run make layout beside ref_paths.

Decoupling rows too long for the latch-up rule
  The first finger rows right of the middle row were one device of 19 fingers, 45.5 um long, with ties only at the ends, and the kit's LU.a found their middle 23 um from a tie. Each row is now two devices of 9 fingers with a tie column between them, and 4.2 um fingers in place of 4 um keep the total near 10 pF.

Driver stack against the slot's own stub
  The up-driver's stack began at the band, 0.05 um above the metal1 stub and just beside the via1 of the slot that joins the old metal3 track, which gave M1.b notches, a 0.12 um metal2 neck (M2.a) and via1 spacing errors. The stack's metal1 and metal2 now reach down over the stub and slot line, and its cuts start 0.3 um above the band. The first metal2 extension then came 0.15 um from the gate's via pad (M2.b), so it now stops 0.25 um below the band.

Too few cuts in narrow stacks
  With the wider spacing of large via arrays used everywhere, the 0.7 um source strip held one via column, and a decoupling strip of 0.21 um one column of 8 cuts, which gave 11.3 ohm from the pin to a strip at the high end. Arrays with three or fewer rows or columns now keep the normal spacing, and the decoupling strips are 1.2 um wide with three columns.

Cr's plate line through the decoupling
  The reference plate's line rose on metal5 at x = 162.7 um, through the place where the middle row's decoupling stacks need metal5. It now steps left on metal4 in the gap above the bottom row and rises at x = 151.5 um.

Drivers found by gate alone
  The first netlist rewrite took every NMOS with gate xswN_down and a terminal on vss as a down-driver, which also caught the track and down_b NMOS. A driver must now have its other terminal on a plate line (bm3 to bl0, bs), and the rewrite fails when a node does not get exactly its drawn number of devices.

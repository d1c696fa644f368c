Design notes
============

Each entry is a design failure met while building the converter, with its cause and its fix.

vcm held up in sleep by decoupling leakage
------------------------------------------

The first vcm_gen decoupled vcm with PMOS gates whose sources sat at vdd, because a PMOS stays inverted at a vcm of 0.5 V at slow_cold. In sleep, with the divider cut, the gate leakage of the 800 um2 of thin oxide held vcm at 0.13 V at fast_hot instead of letting it fall to vss, so about 0.24 uA flowed from vdd through the gates and the lower leg of the divider. An AC run of single devices showed that an NMOS with its gate at vcm and its channel at vss still gives 11 fF/um2 at 0.5 V at slow_cold and 8.2 fF/um2 at 0.3 V, so the decoupling is now ten NMOS gates of 10 um by 10 um. They are unbiased in sleep and leak nothing there. A small NMOS also pulls vcm to vss while en is low, so every wake starts from the level of a long sleep.

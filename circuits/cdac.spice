.subckt cdac top top_lsb ref bm3 bm2 bm1 bm0 bs bl3 bl2 bl1 bl0 br vss
* MSB ARRAY
xm3a top bm3 cap_cmim w=5.5u l=5.5u
xm3b top bm3 cap_cmim w=5.5u l=5.5u
xm3c top bm3 cap_cmim w=5.5u l=5.5u
xm3d top bm3 cap_cmim w=5.5u l=5.5u
xm3e top bm3 cap_cmim w=5.5u l=5.5u
xm3f top bm3 cap_cmim w=5.5u l=5.5u
xm3g top bm3 cap_cmim w=5.5u l=5.5u
xm3h top bm3 cap_cmim w=5.5u l=5.5u
xm2a top bm2 cap_cmim w=5.5u l=5.5u
xm2b top bm2 cap_cmim w=5.5u l=5.5u
xm2c top bm2 cap_cmim w=5.5u l=5.5u
xm2d top bm2 cap_cmim w=5.5u l=5.5u
xm1a top bm1 cap_cmim w=5.5u l=5.5u
xm1b top bm1 cap_cmim w=5.5u l=5.5u
xm0a top bm0 cap_cmim w=5.5u l=5.5u
xsample top bs cap_cmim w=5.5u l=5.5u

* LSB ARRAY
xl3a top_lsb bl3 cap_cmim w=5.5u l=5.5u
xl3b top_lsb bl3 cap_cmim w=5.5u l=5.5u
xl3c top_lsb bl3 cap_cmim w=5.5u l=5.5u
xl3d top_lsb bl3 cap_cmim w=5.5u l=5.5u
xl3e top_lsb bl3 cap_cmim w=5.5u l=5.5u
xl3f top_lsb bl3 cap_cmim w=5.5u l=5.5u
xl3g top_lsb bl3 cap_cmim w=5.5u l=5.5u
xl3h top_lsb bl3 cap_cmim w=5.5u l=5.5u
xl2a top_lsb bl2 cap_cmim w=5.5u l=5.5u
xl2b top_lsb bl2 cap_cmim w=5.5u l=5.5u
xl2c top_lsb bl2 cap_cmim w=5.5u l=5.5u
xl2d top_lsb bl2 cap_cmim w=5.5u l=5.5u
xl1a top_lsb bl1 cap_cmim w=5.5u l=5.5u
xl1b top_lsb bl1 cap_cmim w=5.5u l=5.5u
xl0a top_lsb bl0 cap_cmim w=5.5u l=5.5u
xterm top_lsb vss cap_cmim w=5.5u l=5.5u

* BRIDGE
* scripts/bridge_size.py on the extracted core, with every plate's wiring to top, ref and top_lsb
* counted: 785.1 fF on top_lsb and 2.3 fF of wiring to top give 49.99 fF, 5.725 by 5.715 um. The
* bottom plate faces top, where parasitics only attenuate the residue.
xbridge top_lsb top cap_cmim w=5.725u l=5.715u

* REFERENCE
* Cr = 16 Cu + 15/16 Cb = 786.9 fF, which is 17 units. Top and ref carry the same wire estimate.
xr01 ref br cap_cmim w=5.5u l=5.5u
xr02 ref br cap_cmim w=5.5u l=5.5u
xr03 ref br cap_cmim w=5.5u l=5.5u
xr04 ref br cap_cmim w=5.5u l=5.5u
xr05 ref br cap_cmim w=5.5u l=5.5u
xr06 ref br cap_cmim w=5.5u l=5.5u
xr07 ref br cap_cmim w=5.5u l=5.5u
xr08 ref br cap_cmim w=5.5u l=5.5u
xr09 ref br cap_cmim w=5.5u l=5.5u
xr10 ref br cap_cmim w=5.5u l=5.5u
xr11 ref br cap_cmim w=5.5u l=5.5u
xr12 ref br cap_cmim w=5.5u l=5.5u
xr13 ref br cap_cmim w=5.5u l=5.5u
xr14 ref br cap_cmim w=5.5u l=5.5u
xr15 ref br cap_cmim w=5.5u l=5.5u
xr16 ref br cap_cmim w=5.5u l=5.5u
xr17 ref br cap_cmim w=5.5u l=5.5u

.ends

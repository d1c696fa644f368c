comparator input-referred noise estimate
.param vcmin=0.5
.param clk_start=0
.param rhold=1e12
.csparam supply={vdd}

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS
* The source resistors are noiseless because their noise belongs to the DAC sampling
* budget. vnoise sits at the inp pin, so the noise is referred to the pins.
vinp src_p 0 {vcmin}
vinn src_n 0 {vcmin}
rinp src_p pin_p 1k noisy=0
rinn src_n inn 1k noisy=0
cinp pin_p 0 0.8p
cinn inn 0 0.8p
vnoise inp pin_p dc 0 ac 1

* CLOCK AND ENABLE
vclk clk_src 0 pwl(0 {clk_start} 100n {clk_start} 102n {vdd})
ven en_src 0 {vdd}
rclk clk_src clk 100
ren en_src en 100

* COMPARATOR AND LOAD
xdut inp inn clk en out vdd 0 comparator
cload out 0 10f

* INTEGRATION POINT HOLD
* Open during the transient. For .noise, noiseless resistors hold the intermediate nodes
* halfway through their swing to the release point, with clk high.
vhold_f hold_f 0 {0.75*vdd}
vhold_g hold_g 0 {0.25*vdd}
rhold_fp hold_f xdut.fn_p {rhold} noisy=0
rhold_fn hold_f xdut.fn_n {rhold} noisy=0
rhold_gp hold_g xdut.gp_p {rhold} noisy=0
rhold_gn hold_g xdut.gp_n {rhold} noisy=0

* The decision-done latch has two stable states with clk held high. done_b is held high so
* that both stages stay in their integration phase.
vhold_done hold_done 0 {vdd}
rhold_done hold_done xdut.done_b {rhold} noisy=0

.tran 0.02n 130n

.control
save v(clk) v(xdut.fn_p) v(xdut.fn_n) v(xdut.gp_p) v(xdut.gp_n)
let trip = supply/2
set trip = $&trip

* INTEGRATION TIME
* T runs from the clk edge to the intermediate nodes of each pair reaching mid-supply
run
meas tran t_fp trig v(clk) val=$trip rise=1 targ v(xdut.fn_p) val=$trip fall=1 > /dev/null
meas tran t_fn trig v(clk) val=$trip rise=1 targ v(xdut.fn_n) val=$trip fall=1 > /dev/null
meas tran t_gp trig v(clk) val=$trip rise=1 targ v(xdut.gp_p) val=$trip rise=1 > /dev/null
meas tran t_gn trig v(clk) val=$trip rise=1 targ v(xdut.gp_n) val=$trip rise=1 > /dev/null
let t_nmos = (t_fp + t_fn)/2
let t_pmos = (t_gp + t_gn)/2
let f_nmos = 1/(2*t_nmos)
let f_pmos = 1/(2*t_pmos)
set f_nmos = $&f_nmos
set f_pmos = $&f_pmos
let integration_ns_nmos = t_nmos*1e9
let integration_ns_pmos = t_pmos*1e9
print integration_ns_nmos integration_ns_pmos

* NOISE
* A boxcar integration over T has a noise bandwidth of 1/(2T). For each pair, the density
* referred to the inp pin is integrated from the conversion rate (100 kHz) up to that
* bandwidth. The pairs act in parallel, so the worse of the two bounds the comparator. The
* estimate ignores the change of gm during the swing and the noise of the latch.
alterparam clk_start = $&supply
alterparam rhold = 100
reset
noise v(xdut.fn_p, xdut.fn_n) vnoise dec 50 100k $f_nmos
let noise_uv_nmos = inoise_total*1e6
print noise_uv_nmos
set nmos = $&noise_uv_nmos
noise v(xdut.gp_n, xdut.gp_p) vnoise dec 50 100k $f_pmos
let noise_uv_pmos = inoise_total*1e6
print noise_uv_pmos
let noise_uv = ($nmos gt noise_uv_pmos) ? $nmos : noise_uv_pmos
print noise_uv
.endc
.end

comparator input offset by bisection
.param vcmin=0.5
.param vdiff=0
.csparam supply={vdd}

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS
vinp src_p 0 {vcmin+vdiff/2}
vinn src_n 0 {vcmin-vdiff/2}
rinp src_p inp 1k
rinn src_n inn 1k
cinp inp 0 0.8p
cinn inn 0 0.8p

* CLOCK AND ENABLE
* en wakes the comparator from its cleared state, then clk fires once. The inputs start at
* their levels, so the clock need not wait for them.
vclk clk_src 0 pwl(0 0 10n 0 12n {vdd})
ven en_src 0 pwl(0 0 2n 0 4n {vdd})
rclk clk_src clk 100
ren en_src en 100

* COMPARATOR AND LOAD
xdut inp inn clk en out vdd 0 comparator
cload out 0 10f

.tran 0.1n 20n

.control
save v(out)
let trip = supply/2
set trip = $&trip
set low = -0.032
set high = 0.032

* BISECTION
* A high decision at vdiff means the threshold lies below it
repeat 11
  let middle = ($low + $high)/2
  set middle = $&middle
  alterparam vdiff = $middle
  reset
  run
  meas tran v_end find v(out) at=19n > /dev/null
  if v_end gt $trip
    set high = $middle
  else
    set low = $middle
  end
end

let offset_mv = ($low + $high)/2*1000
print offset_mv
.endc
.end

* latch clock inside the decision window

* The breakpoints were placed on the latch clock of the first cycles, so a run whose latch clock
* drifted away from them has decisions and latch resets taken on steps too long to trust.
.control
meas tran lclk_last when v(xdut.lclk)=0.9 rise=last
meas tran reset_last when v(xdut.lclk)=0.9 fall=last
let slip = lclk_last - floor(lclk_last / 390.625n) * 390.625n - ($decision_edge - 390.625n)
let reset_slip = reset_last - floor(reset_last / 390.625n) * 390.625n - ($reset_edge - 390.625n)
if abs(slip) > 1.5n
  echo error: the latch clock moved $&slip s from the decision breakpoints
  quit 1
end
if abs(reset_slip) > 0.5n
  echo error: the latch clock's fall moved $&reset_slip s from the reset breakpoints
  quit 1
end
echo latch clock within $&slip s of the decision breakpoints and $&reset_slip s of the reset ones
.endc

cedstore_cmp offset, delay and tail current
* ============================================================================
* cmp.sp  comparator offset, delay and supply current
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, reference and input
* ----------------------------------------------------------------------------

vrail  supply 0     {vdd}
rrail  supply rail  1k
vvref  vrefsrc 0    0.5
rvref  vrefsrc inn  1meg

* idle 2 ms, slow ramp up and down through the trip, then a 20 mV step for delay
vin    insrc 0 pwl(0 0.49 2m 0.49 6m 0.51 10m 0.49 11m 0.49 11.001m 0.52 12m 0.52)
rin    insrc inp   1meg

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------

xdut   rail inp inn out 0 cedstore_cmp
* the logic's request gate, as rail_hi sees it
xload  out 0 rail 0 0 rail rail request sky130_fd_sc_hd__o21ai_2

.control
set num_threads=1
save v(insrc) v(inp) v(inn) v(out) i(vrail)
tran 2u 12m

* tail current while idle, input 10 mV below the reference
meas tran irail avg i(vrail) from=1m to=2m

* Trip points on the slow ramp, read at the source side of rin because the
* regenerative capacitor kicks x at each edge and the input pair couples that
* kick onto inp by up to 10 mV.
meas tran vup   find v(insrc) when v(out)=0.8 rise=1
meas tran vdown find v(insrc) when v(out)=0.8 fall=1
meas tran tup   when v(out)=0.8 rise=2

let ok = 1
if length(irail) = 0 or length(vup) = 0 or length(vdown) = 0 or length(tup) = 0
  let ok = 0
end
if ok = 1
  let irail_na = -irail*1e9
  let offset_mv = ((vup + vdown)/2 - 0.5)*1e3
  let hyst_mv = (vup - vdown)*1e3
  let delay_us = (tup - 11.001e-3)*1e6
  print irail_na offset_mv hyst_mv delay_us
else
  echo "cmp measure failed"
end
.endc
.end

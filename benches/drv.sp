cedstore drv: rail current, non-overlap gap and first phase, drivers unloaded
* ============================================================================
* drv.sp  clock source and drivers with wire loads only
* ============================================================================

.csparam vdd={vdd}

* ----------------------------------------------------------------------------
* Rail
* ----------------------------------------------------------------------------

vsup   sup    0      pwl(0 0 10u {vdd})
rsup   sup    rail   1k
crail  rail   0      100p

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

* First burst from a parked clock at 1 ms, rail current from 1.1 ms to about
* 1.6 ms, then six short drops of en. Each drop restarts the ring, and the
* spacings (100 us plus multiples of 12 us) step the next drop through the
* clock phase, so that bursts restart both while clk is high and while it is low.
ven    enx    0      pwl(0 0 1m 0 1.001m {vdd}
+                        1.900m {vdd} 1.901m 0 1.904m 0 1.905m {vdd}
+                        2.000m {vdd} 2.001m 0 2.004m 0 2.005m {vdd}
+                        2.112m {vdd} 2.113m 0 2.116m 0 2.117m {vdd}
+                        2.236m {vdd} 2.237m 0 2.240m 0 2.241m {vdd}
+                        2.372m {vdd} 2.373m 0 2.376m 0 2.377m {vdd}
+                        2.520m {vdd} 2.521m 0 2.524m 0 2.525m {vdd})
ren    enx    en     10k

* ----------------------------------------------------------------------------
* Clock source and drivers
* ----------------------------------------------------------------------------

* The drivers are drawn inside cedstore_core, so their schematic is included
* here where they stand alone.
.include spice/cedstore_drv.spice

xbias  rail   nbias  0      cedstore_bias
xosc   rail   en     nbias  clk    0      cedstore_osc
xdrv   rail   clk    en     p1     p2     0      cedstore_drv


.control
set num_threads=1
save v(clk) v(p1) v(p2) i(vsup)

* The gap read 17-25 % short at a 100 ns step, and 50 ns agrees with 25 ns
* within 3 %.
tran 50n 2.7m 0 50n

* Every measured time starts at -1, so a measure that finds no edge leaves a
* value that fails the checks below instead of a stale one.
let vhalf = vdd/2

* ----------------------------------------------------------------------------
* Rail current over ten whole periods
* ----------------------------------------------------------------------------

let tc0 = -1
let tc10 = -1
meas tran tc0  when v(clk)=vhalf rise=1  td=1.1m >> meas.log
meas tran tc10 when v(clk)=vhalf rise=11 td=1.1m >> meas.log
let qrail = 0
if (tc0 gt 0) & (tc10 gt tc0)
  meas tran qrail integ i(vsup) from=$&tc0 to=$&tc10 >> meas.log
  let irail_na = -1e9*qrail/(tc10 - tc0)
  echo "irail_na = $&irail_na"
end

* ----------------------------------------------------------------------------
* Break-before-make gap, three of each order
* ----------------------------------------------------------------------------

let gmin = 1
let gcount = 0
foreach k 1 2 3
  let tf = -1
  let tr = -1
  meas tran tf when v(p1)=vhalf fall=$k td=1.1m >> meas.log
  if tf gt 0
    meas tran tr when v(p2)=vhalf rise=1 td=$&tf >> meas.log
    if tr gt tf
      let gcount = gcount + 1
      if (tr - tf) lt gmin
        let gmin = tr - tf
      end
    end
  end
  let tf = -1
  let tr = -1
  meas tran tf when v(p2)=vhalf fall=$k td=1.1m >> meas.log
  if tf gt 0
    meas tran tr when v(p1)=vhalf rise=1 td=$&tf >> meas.log
    if tr gt tf
      let gcount = gcount + 1
      if (tr - tf) lt gmin
        let gmin = tr - tf
      end
    end
  end
end
if gcount eq 6
  let gap_us = gmin*1e6
  echo "gap_us = $&gap_us"
end

* ----------------------------------------------------------------------------
* First phase of each burst
* ----------------------------------------------------------------------------

* A burst passes when p1 rises before p2 after the start of the en edge. The figure is
* printed only when every burst was seen and both clk states occurred at a
* restart, so an unlucky enable pattern prints nothing rather than a pass.
let bursts = 0
let first = 0
let high = 0
let low = 0
foreach ten 1.000m 1.904m 2.004m 2.116m 2.240m 2.376m 2.524m
  let t1 = -1
  let t2 = 1
  meas tran t1 when v(p1)=vhalf rise=1 td=$ten >> meas.log
  meas tran t2 when v(p2)=vhalf rise=1 td=$ten >> meas.log
  meas tran vc find v(clk) at=$ten >> meas.log
  if t1 gt 0
    let bursts = bursts + 1
    if t1 lt t2
      let first = first + 1
    end
    if vc gt vhalf
      let high = high + 1
    else
      let low = low + 1
    end
  end
end
echo "bursts seen $&bursts, restarts with clk high $&high, with clk low $&low"
if (bursts eq 7) & (high gt 0) & (low gt 0)
  let first_p1 = (first eq 7)
  echo "first_p1 = $&first_p1"
end
.endc

.end

cedstore osc: reference and ring start from a rail ramp, drivers loaded
* ============================================================================
* osc.sp  start-up and frequency of the clock source
* ============================================================================

.csparam vdd={vdd}
.csparam tramp={tramp}

* the drivers are drawn inside the core, so their schematic comes from here
.include spice/cedstore_drv.spice

* ----------------------------------------------------------------------------
* Rail
* ----------------------------------------------------------------------------

* A 2 nF rail capacitor holds the droop from each 75 pF phase edge near 60 mV.
vsup   sup    0      pwl(0 0 {tramp} {vdd})
rsup   sup    rail   1k
crail  rail   0      2n

* ----------------------------------------------------------------------------
* Enable, 1.5 ms after the ramp or with the rail
* ----------------------------------------------------------------------------

* en_early = 1 raises en with the rail, so the ring powers up enabled. The
* 5 mV dip on en 100 us after the ramp stands in for the device noise that
* ngspice leaves out of a transient, which would move a real ring off its
* balance point.
.param en_early = 0
ven    enx    0      pwl(0 0 {tramp} {en_early*vdd}
+                        {tramp+100u} {en_early*vdd} {tramp+100.5u} {en_early*(vdd-5m)}
+                        {tramp+101.5u} {en_early*(vdd-5m)} {tramp+102u} {en_early*vdd}
+                        {tramp+1.5m} {en_early*vdd} {tramp+1.5m+1u} {vdd})
ren    enx    en     10k

* ----------------------------------------------------------------------------
* Clock source and drivers
* ----------------------------------------------------------------------------

xbias  rail   nbias  0      cedstore_bias
xosc   rail   en     nbias  clk    0      cedstore_osc
xdrv   rail   clk    en     p1     p2     0      cedstore_drv

* ----------------------------------------------------------------------------
* Phase loads
* ----------------------------------------------------------------------------

* 75 pF of flying capacitors and bottom plates per phase, plus routing
xcl1   p1     0      sky130_fd_pr__cap_mim_m3_1 w=194 l=194
xcl2   p2     0      sky130_fd_pr__cap_mim_m3_1 w=194 l=194
cwl1   p1     0      2p
cwl2   p2     0      2p

.control
set num_threads=1
save v(clk) v(p1) v(p2)
let tstop = tramp + 1.5m + 1.2m
tran 200n $&tstop 0 200n

* ----------------------------------------------------------------------------
* Edge counts in the window after enable
* ----------------------------------------------------------------------------

* Every measured time starts at -1, so a measure that finds no edge leaves a
* value that fails the checks below instead of a stale one.
let vhalf = vdd/2
let twin = tramp + 1.5m + 0.05m
let tend = tstop
let tc2  = -1
let tc12 = -1
let tp10 = -1
let tq10 = -1
meas tran tc2  when v(clk)=vhalf rise=2  td=twin >> meas.log
meas tran tc12 when v(clk)=vhalf rise=12 td=twin >> meas.log
meas tran tp10 when v(p1)=vhalf  rise=10 td=twin >> meas.log
meas tran tq10 when v(p2)=vhalf  rise=10 td=twin >> meas.log

let ok = (tc2 gt twin) & (tc12 gt tc2) & (tp10 gt twin) & (tq10 gt twin)
let freq = 0
if ok
  let freq = 10/(tc12 - tc2)
end
let started = ok & (freq gt 5k) & (freq lt 100k)
echo "started = $&started"
if started
  let freq_khz = freq/1k
  echo "freq_khz = $&freq_khz"
end
.endc

.end

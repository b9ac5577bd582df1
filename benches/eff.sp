cedstore eff: rail-to-store efficiency at a held 7 V store, 20 nA burst load
* ============================================================================
* eff.sp  efficiency in burst operation
* ============================================================================

.include spice/cedstore.spice

* ----------------------------------------------------------------------------
* Operating point: 1.6 V rail, store held at 7.00 V, test_en asserted
* ----------------------------------------------------------------------------

.param vst  = 7.0
.param vrl  = {vdd}
.param toff = 20m

* largest step of the measuring run, halved by sweeps to check their points
.param max_step = 0.5u
.csparam max_step = {max_step}

* The rail charge is sensed between the rail capacitor and the IP, because
* the time-step error of a 100 pF capacitor swamps nanoamps.
* a rail ramp at the harvester's pace, so the detector stays released below VH
vsupply  supply  0       pwl(0 0 1m {vdd})
rfeed    supply  bulk    10
xcrail   bulk    0       sky130_fd_pr__cap_mim_m3_1 w=223 l=223
vsin     bulk    rail    0

vhold    hold    0       {vst}
vsout    store   sense   0
rhold    sense   hold    10

vref_src vref_in 0       0.5
rref     vref_in vref    1meg

* test_en falls at toff to stop the clock for the static current
vtest    test_in 0       pwl(0 {vdd} {toff} {vdd} {toff+1u} 0)
rtest    test_in test_en 10k

xdut     rail store vref test_en run full 0      cedstore
vmid     mid     0       {vdd/2}

.include benches/pump_profile.inc

* the limit and detector dividers carry picoamps, far below the default gmin
.option gmin=1e-15

.control
set num_threads=1
save v(xdut.clk) v(mid) i(vsin) i(vsout)

* clock period from a short first run, read after the rail ramp because the
* ring runs faster on a lower rail
tran 1u 2.5m
meas tran m_t1 when v(xdut.clk)=v(mid) rise=1 td=1.2m > /dev/null
meas tran m_t2 when v(xdut.clk)=v(mid) rise=11 td=1.2m > /dev/null
let period = (m_t2 - m_t1) / 10

* the rail ramp, five ladder constants with both ends held, then twenty
* whole periods
let settle = 1e-3 + 5 * pump_stages * pump_stages * period / 9.8696
let tcut = settle + 25 * period
let tend = tcut + 1.5e-3
let ts0 = tcut + 0.5e-3
set settle_value = "$&settle"
set tcut_value = "$&tcut"
set tend_value = "$&tend"
set ts0_value = "$&ts0"
alterparam toff = $tcut_value
reset

* The rail charge moves by 11 % between a 1 us and a 0.5 us step and by
* 3.4 % between 0.5 us and 0.25 us, because the phase edges take about
* 0.5 us, so the step is held at 0.5 us.
tran 1u $tend_value 0 $&max_step

meas tran m_ta when v(xdut.clk)=v(mid) rise=1 td=$settle_value > /dev/null
meas tran m_tb when v(xdut.clk)=v(mid) rise=21 td=$settle_value > /dev/null
meas tran m_qin integ i(vsin) from=m_ta to=m_tb > /dev/null
meas tran m_qout integ i(vsout) from=m_ta to=m_tb > /dev/null
meas tran m_istatic avg i(vsin) from=$ts0_value to=$tend_value > /dev/null

let qin_pc = 1e12 * m_qin
let qout_pc = 1e12 * m_qout
let window_us = 1e6 * (m_tb - m_ta)
let istatic_na = 1e9 * m_istatic
let iout_na = 1e3 * qout_pc / window_us
echo "qin_pc = $&qin_pc"
echo "qout_pc = $&qout_pc"
echo "window_us = $&window_us"
echo "istatic_na = $&istatic_na"
echo "iout_na = $&iout_na"
.endc
.end

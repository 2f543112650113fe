* Detector static phase error

.include $ROOT/spice/vmc_bbpd.spice

.param toff=0

* power the detector on its own
Vdut vdut 0 {vdd}
Vaux vaux 0 {vdd}

* drive ref at 50 MHz as the loop bench does
Vref refsrc 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)
Rref refsrc refin 100
Xrefbuf refin 0 0 vaux vaux ref sky130_fd_sc_hd__buf_2

* drive div once, in the second cycle
* Lead the div source by how much later its path reaches the pin than the ref path (350, 420 and 290 ps
* at tt, ss_hot and ff_cold), so the balance point stays near toff = 0, well inside the bisection's bracket.
* Most of it is the divider's output stage (240, 306 and 187 ps from divr to the pin), and the rest is the
* div source's slower ramp and larger resistance.
.param tlead = {vdd > 1.85 ? 290p : (vdd < 1.75 ? 420p : 350p)}
Vdiv divsrc 0 pulse(0 {vdd} {21n-tlead+toff} 200p 200p 9.8n 40n)
Rdiv divsrc divin 1k
Xdivbuf divin 0 0 vaux vaux divr sky130_fd_sc_hd__buf_2

* copy the divider's output path at an even ratio, r to out
* Every size must match the output stage of vmc_div, so change both together. n0 is low as at an even
* ratio, and fb_out is high as it is at a rising edge of out. The kit buffer above stands in for the retime flop.
XMPG1 divbr divr vaux vaux sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMNG1 divbr divr 0 0 sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
XMPO1 so1 divbr vaux vaux sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMPO2 divg vaux so1 vaux sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMPO3 divg 0 so1 vaux sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMNO1 divg divbr 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNO2 divg vaux so2 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMNO3 so2 0 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPO4 divb divg vaux vaux sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNO4 divb divg 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPO5 div divb vaux vaux sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNO5 div divb 0 0 sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.6 as=1.6 pd=11.58 ps=11.58
Cout div 0 2f   $ wire estimate inside the divider

* load the pins and the output
* Load each pin as in vmc_pll, where div carries 15 fF of wire and the logic's clock pin and ref has no
* wire. A 5 fF wire on ref alone slows its rise from 30 to 67 ps (10 to 90 %) and moves the offset by about 10 ps.
Cdiv div 0 15f   $ wire estimate
Xpin div 0 0 vaux vaux clk_logic sky130_fd_sc_hd__clkbuf_1
Cearly early 0 10f   $ wire estimate
Aearly [early] [early_logic] logic_input
.model logic_input adc_bridge(in_low=0.6 in_high=1.2 rise_delay=10p fall_delay=10p)

XDUT ref div early vdut 0 vmc_bbpd

* Offsets are div minus ref at the pins, at half of vdd. A positive offset_ps
* means div must lag ref for the decisions to balance.
.control
set num_threads=1
let step = 20e-12
let lo = -100e-12
let hi = 100e-12
let tol = 0.2e-12
let plo = 0
let phi = 0
let early_lo = 0
let early_hi = 0
let ok = 1

* check the lower end, div well ahead, early must be 1
alterparam toff = $&lo
reset
tran $&step 32.5n
let half = v(vdut)[0]/2
meas tran tref when v(ref)=$&half rise=2
meas tran tdiv when v(div)=$&half rise=1
let plo = tdiv - tref
let early_lo = v(early)[length(v(early))-1] - half
echo bracket toff $&lo pin $&plo early less half $&early_lo
destroy all

* check the upper end, div well behind, early must be 0
alterparam toff = $&hi
reset
tran $&step 32.5n
let half = v(vdut)[0]/2
meas tran tref when v(ref)=$&half rise=2
meas tran tdiv when v(div)=$&half rise=1
let phi = tdiv - tref
let early_hi = v(early)[length(v(early))-1] - half
echo bracket toff $&hi pin $&phi early less half $&early_hi
destroy all

if early_lo < 0
  let ok = 0
end
if early_hi > 0
  let ok = 0
end

* bisect on the div source delay
if ok > 0
  while hi - lo > tol
    let mid = (lo + hi)/2
    alterparam toff = $&mid
    reset
    tran $&step 32.5n
    let half = v(vdut)[0]/2
    meas tran tref when v(ref)=$&half rise=2
    meas tran tdiv when v(div)=$&half rise=1
    let pin = tdiv - tref
    let last = v(early)[length(v(early))-1]
    echo bisect toff $&mid pin $&pin early $&last
    if last > half
      let lo = mid
      let plo = pin
    else
      let hi = mid
      let phi = pin
    end
    destroy all
  end
end

* Measure delay and power 20 ps on the early side of balance, clear of the
* metastable point. The three cycles give early 0, 1, 0.
if ok > 0
  let off = lo - 20e-12
  alterparam toff = $&off
  reset
  tran $&step 52.5n
  let half = v(vdut)[0]/2
  meas tran tfall2 when v(ref)=$&half fall=2
  meas tran tfall3 when v(ref)=$&half fall=3
  meas tran tup when v(early)=$&half rise=1 td=25n
  meas tran tdown when v(early)=$&half fall=1 td=45n
  meas tran idd avg i(vdut) from=21n to=41n
  let offset_ps = (plo + phi)/2*1e12
  let rise_ps = (tup - tfall2)*1e12
  let fall_ps = (tdown - tfall3)*1e12
  let power_uw = -idd*2*half*1e6
  echo offset_ps = $&offset_ps
  echo decision_rise_ps = $&rise_ps
  echo decision_fall_ps = $&fall_ps
  echo power_uw = $&power_uw
else
  echo bracket check failed, no offset printed
end
.endc

.end

sampler testbench: timing offset and clock-to-output delay
* =============================================================================
* sampler.sp    decision threshold and clk-to-q of the sampler
* =============================================================================
.param skew=0
.options method=trap

* -----------------------------------------------------------------------------
* stimulus
* -----------------------------------------------------------------------------
* ref rises at 1, 5 and 9 ns. fb is low at the first and third edges, so the
* output is cleared before the test edge and must fall again after it. The
* latch powers up in either state, so the delays are measured after 4 ns.
Vdd    vdd    0  {vdd}
Vrs    rsrc   0  pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Vfs    fsrc   0  pulse(0 {vdd} {5n+skew} 20p 20p 1.98n 10n)

Xrd1   0 vdd rsrc  rmid  INVx2_ASAP7_75t_R
Xrd2   0 vdd rmid  ref   INVx2_ASAP7_75t_R
Xfd1   0 vdd fsrc  fmid  INVx2_ASAP7_75t_R
Xfd2   0 vdd fmid  fb    INVx2_ASAP7_75t_R

* -----------------------------------------------------------------------------
* device under test and load
* -----------------------------------------------------------------------------
Xdut   ref fb early vdd 0  sampler
Xld    0 vdd early earlyl  INVx1_ASAP7_75t_R

.control
set num_threads=1

* Search state is kept in shell variables, because vectors made by let stay
* in the plot of the run that made them.

* bracket from 20 ps fb-first to 20 ps fb-late
alterparam skew = -20p
reset
tran 1p 10n 0 1p
let half = v(vdd)[0]/2
set half = "$&half"
let early_end = -1
let trigger = -1
let rise_out = -1
let fall_out = -1
let trigger3 = -1
meas tran early_end find v(early) at=8n
meas tran trigger  when v(ref)=$half rise=2
meas tran rise_out when v(early)=$half rise=1 td=4n
meas tran trigger3 when v(ref)=$half rise=3
meas tran fall_out when v(early)=$half fall=1 td=8n
if rise_out < 0 or fall_out < 0 or trigger < 0 or trigger3 < 0 or early_end < $half
  echo "sampler bench: no rising decision or clk-to-q measure failed at -20 ps"
  quit 1
end
let cq_rise = (rise_out - trigger)*1e12
let cq_fall = (fall_out - trigger3)*1e12
set cq_rise = "$&cq_rise"
set cq_fall = "$&cq_fall"

alterparam skew = 20p
reset
tran 1p 10n 0 1p
let early_end = 1
meas tran early_end find v(early) at=8n
if early_end > $half
  echo "sampler bench: decision does not flip between -20 and +20 ps"
  quit 1
end

* bisection on the source skew
set early_side = -20e-12
set late_side = 20e-12
repeat 9
  let center = ($early_side + $late_side)/2
  set center = "$&center"
  alterparam skew = $center
  reset
  tran 1p 10n 0 1p
  * The low level can sit a few nV below ground, so the failed-measure mark
  * is -1 V and only values below -0.5 V count as failed.
  let early_end = -1
  meas tran early_end find v(early) at=8n
  if early_end < -0.5
    echo "sampler bench: decision measure failed"
    quit 1
  end
  if early_end > $half
    set early_side = $center
  else
    set late_side = $center
  end
end

* skew at the pins at the flip
let flip = ($early_side + $late_side)/2
set flip = "$&flip"
alterparam skew = $flip
reset
tran 1p 10n 0 1p
let tref = -1
let tfb = -1
meas tran tref when v(ref)=$half rise=2
meas tran tfb  when v(fb)=$half rise=1
if tref < 0 or tfb < 0
  echo "sampler bench: pin skew measure failed"
  quit 1
end
let offset = (tfb - tref)*1e12
let window = ($late_side - $early_side)*1e12
let clk_to_q = $cq_rise
if $cq_fall > $cq_rise
  let clk_to_q = $cq_fall
end
echo "offset_ps = $&offset"
echo "offset_resolution_ps = $&window"
echo "clk_to_q_rise_ps = $cq_rise"
echo "clk_to_q_fall_ps = $cq_fall"
echo "clk_to_q_ps = $&clk_to_q"
.endc
.end

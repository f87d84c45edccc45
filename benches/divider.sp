divider bench, every ratio 10 to 20 at 5.0 and 8.4 GHz
* =============================================================================
* divider.sp    ratio, fb duty, reset latency and power of the divider
* =============================================================================
.include ../cells/divider.sp

.param fin=5e9 nratio=20 trst=0.8n
.param bit4={floor(nratio/16)}
.param bit3={floor(nratio/8)-2*floor(nratio/16)}
.param bit2={floor(nratio/4)-2*floor(nratio/8)}
.param bit1={floor(nratio/2)-2*floor(nratio/4)}
.param bit0={nratio-2*floor(nratio/2)}

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* The supplies ramp from zero, because the operating point of the dynamic flops with the clock
* stopped has no unique solution and fails to converge at some corners.
Vdd   vdd   0  pwl(0 0 50p {vdd})
Vdiv  vddd  0  pwl(0 0 50p {vdd})

* -----------------------------------------------------------------------------
* Stimulus through kit drivers
* -----------------------------------------------------------------------------
Vck   ckraw 0  pulse(0 {vdd} {trst-3.5/fin} 10p 10p {0.5/fin-10p} {1/fin})
Xck1  0 vdd ckraw ckb  INVx2_ASAP7_75t_R
Xck2  0 vdd ckb   clk  INVx4_ASAP7_75t_R

* rst is released after four clock edges, half a cycle away from the next
Vrs   rsraw 0  pwl(0 0 {trst} 0 {trst+10p} {vdd})
Xrs   0 vdd rsraw rst  INVx1_ASAP7_75t_R

* ratio bits, each source gives the inverse level
Vb4   b4raw 0  {(1-bit4)*vdd}
Vb3   b3raw 0  {(1-bit3)*vdd}
Vb2   b2raw 0  {(1-bit2)*vdd}
Vb1   b1raw 0  {(1-bit1)*vdd}
Vb0   b0raw 0  {(1-bit0)*vdd}
Xb4   0 vdd b4raw ratio4  INVx1_ASAP7_75t_R
Xb3   0 vdd b3raw ratio3  INVx1_ASAP7_75t_R
Xb2   0 vdd b2raw ratio2  INVx1_ASAP7_75t_R
Xb1   0 vdd b1raw ratio1  INVx1_ASAP7_75t_R
Xb0   0 vdd b0raw ratio0  INVx1_ASAP7_75t_R

* -----------------------------------------------------------------------------
* Divider and its loads
* -----------------------------------------------------------------------------
* clk carries a ring stage load besides the divider, fb the pfd, sampler and logic inputs.
Xdut  clk ratio4 ratio3 ratio2 ratio1 ratio0 rst fb vddd 0  divider
Xlc   0 vdd clk   clkld  INVx2_ASAP7_75t_R
Xlf1  0 vdd fb    fbld1  INVx1_ASAP7_75t_R
Xlf2  0 vdd fb    fbld2  INVx1_ASAP7_75t_R
Xlf3  0 vdd fb    fbld3  INVx1_ASAP7_75t_R

.options method=trap

* -----------------------------------------------------------------------------
* Ratio sweep
* -----------------------------------------------------------------------------
* Each run releases rst, waits for the first fb edge and one full fb period. The settling
* allowance is 11 input cycles below ratio 16 and 19 from there on, one more than the
* reset latency.
* The step is capped at 2 ps. At 4 ps the run stopped on a too-small time step inside the
* kit clock driver during the first clock edges at ff, -40 C, and at 2.5 ps it ran.
.control
let errors = 0
foreach freq 5e9 8.4e9
  foreach ratio 10 11 12 13 14 15 16 17 18 19 20
    alterparam fin = $freq
    alterparam nratio = $ratio
    reset
    let fin = $freq
    let nratio = $ratio
    let settle = 11 + 8*(nratio gt 15)
    let tstop = 0.8e-9 + (settle + nratio + 2)/fin
    tran 0.5p $&tstop 0 2p

    let half = v(vdd)[length(v(vdd))-1]/2
    let tclk = -1
    let tfb1 = -1
    let tfb2 = -1
    let tlow = -1
    meas tran tclk when v(clk)=$&half rise=1 from=0.8e-9
    * fb is measured from the rst release. At ss and 125 C it rises for 9 ps during the supply
    * ramp, with the divider in reset.
    meas tran tfb1 when v(fb)=$&half rise=1 from=0.8e-9
    meas tran tfb2 when v(fb)=$&half rise=2 from=0.8e-9
    meas tran tlow when v(fb)=$&half fall=1 from=0.8e-9
    let measured = (tfb2 - tfb1)*fin
    if tfb1 lt 0 or tfb2 lt 0 or tlow lt 0 or tclk lt 0
      let measured = 0
    end
    if abs(measured - nratio) gt 0.01
      let errors = errors + 1
    end

    if fin lt 6e9
      let high = (tlow - tfb1)*1e9
      let latency = floor((tfb1 - tclk)*fin)
      echo ratio{$ratio}_meas = $&measured
      echo fbhigh{$ratio}_ns = $&high
      echo lat{$ratio}_cycles = $&latency
      if nratio eq 20
        let iavg = 0
        meas tran iavg avg i(vdiv) from=$&tfb1 to=$&tfb2
        let pdiv = -iavg*v(vdd)[length(v(vdd))-1]*1e6
        let delay = ((tfb1 - tclk) - latency/fin)*1e12
        echo pdiv_uw = $&pdiv
        echo fb_delay_ps = $&delay
      end
    else
      echo ratio{$ratio}_meas_8g4 = $&measured
    end
  end
end
echo ratio_errors = $&errors
.endc
.end

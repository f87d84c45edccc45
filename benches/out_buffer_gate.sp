out_buffer testbench: gate swept across one period, edges and power
* =============================================================================
* out_buffer_gate.sp    gate timing sweep at 5 GHz
* =============================================================================
.param shift=0
.options method=trap

* -----------------------------------------------------------------------------
* stimulus
* -----------------------------------------------------------------------------
* The gate opens at 1.0 ns + shift and closes at 3.0 ns + shift. With shift
* swept over one 200 ps period the 1.8 to 2.8 ns window is open at every point.
Vdd    vdd    0  {vdd}
Vbuf   vbuf   0  {vdd}
Vcs    csrc   0  pulse(0 {vdd} 0 20p 20p 80p 200p)
Vgs    gsrc   0  pulse(0 {vdd} {1n+shift} 20p 20p {2n-20p} 10n)

Xck1   0 vdd csrc  ck1  INVx2_ASAP7_75t_R
Xck2   0 vdd ck1   ck2  INVx2_ASAP7_75t_R
Xck3   0 vdd ck2   ck3  INVx2_ASAP7_75t_R
Xck4   0 vdd ck3   in   INVx2_ASAP7_75t_R
Xgd1   0 vdd gsrc  gmid INVx1_ASAP7_75t_R
Xgd2   0 vdd gmid  gate INVx1_ASAP7_75t_R

* -----------------------------------------------------------------------------
* device under test and clock root
* -----------------------------------------------------------------------------
Xdut   in gate out vbuf 0  out_buffer
Croot  out    0  20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "period_ps = 200"

* gate sweep
* The operating point does not converge at ff and -40 C, so each run starts
* from zero with uic. The drivers settle within the first clock cycle.
foreach k 0 1 2 3 4 5 6 7 8 9
  let shift = $k*20e-12
  set shift = "$&shift"
  alterparam shift = $shift
  reset
  * A 2 ps step moved the edges by 0.1 ps against 1 ps at tt, at half the CPU.
  tran 2p 4n 0 2p uic
  wrdata gate_{$k}.dat v(out) v(in) v(gate)

  * edges and power at the first point, gate open
  if $k = 0
    let low_level  = 0.2*v(vdd)[0]
    let high_level = 0.8*v(vdd)[0]
    let rise_time = -1
    let fall_time = -1
    let buffer_current = 1
    meas tran rise_time trig v(out) val=$&low_level rise=3 targ v(out) val=$&high_level rise=3
    meas tran fall_time trig v(out) val=$&high_level fall=3 targ v(out) val=$&low_level fall=3
    meas tran buffer_current avg i(Vbuf) from=1.8n to=2.8n
    if rise_time < 0 or fall_time < 0 or buffer_current > 0
      echo "out_buffer bench: edge or power measure failed"
      quit 1
    end
    let trise = rise_time*1e12
    let tfall = fall_time*1e12
    let pbuf = -buffer_current*v(vdd)[0]*1e6
    echo "trise_ps = $&trise"
    echo "tfall_ps = $&tfall"
    echo "pbuf_uw = $&pbuf"
  end
end
.endc
.end

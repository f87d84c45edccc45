vco bench: ring, ring bias and integral DAC at fixed band and DAC codes
* =============================================================================
* vco.sp    oscillator bands, gains and power
* =============================================================================

.param wire_cap=0.15e-15 res_scale=1.0 cap_scale=1.0
.param bandcode=7 daccode=0 dvctrl=0
.include ../cells/ring.sp

* -----------------------------------------------------------------------------
* supplies
* -----------------------------------------------------------------------------
* The oscillator has its own supply so that pring_mw holds only the ring, the
* ring bias and the DAC. Drivers, loads and the bias cell use vddaux.
Vdd      vdd     0  {vdd}
Vaux     vddaux  0  {vdd}
Vhalf    vhalf   0  {vdd/2}

* -----------------------------------------------------------------------------
* references
* -----------------------------------------------------------------------------
* The pump and OTA outputs of the bias cell end in diodes like their
* consumers' own.
Xbias    stby vref ipump idacbias iband iota iv2i vddaux 0  bias
Npumpd   ipump   ipump   0  0  nmos_lvt  l=40n nfin=2
Notad    iota    iota    0  0  nmos_lvt  l=40n nfin=2

* -----------------------------------------------------------------------------
* control inputs
* -----------------------------------------------------------------------------
Vctrl    vctrl   0  {vdd/2 + dvctrl}
Vstart   start   0  pwl(0 0 10p 0 20p {vdd})
Xstop    0 vddaux start   stop    INVx2_ASAP7_75t_R
Vawake   awake   0  {vdd}
Xstby    0 vddaux awake   stby    INVx1_ASAP7_75t_R
Xen      0 vddaux stby    en      INVx1_ASAP7_75t_R

* band code
Vband2   band2   0  {vdd*(floor(bandcode/4)-2*floor(bandcode/8))}
Vband1   band1   0  {vdd*(floor(bandcode/2)-2*floor(bandcode/4))}
Vband0   band0   0  {vdd*(floor(bandcode/1)-2*floor(bandcode/2))}

* DAC code
Vdac11   dac11   0  {vdd*(floor(daccode/2048)-2*floor(daccode/4096))}
Vdac10   dac10   0  {vdd*(floor(daccode/1024)-2*floor(daccode/2048))}
Vdac9    dac9    0  {vdd*(floor(daccode/512)-2*floor(daccode/1024))}
Vdac8    dac8    0  {vdd*(floor(daccode/256)-2*floor(daccode/512))}
Vdac7    dac7    0  {vdd*(floor(daccode/128)-2*floor(daccode/256))}
Vdac6    dac6    0  {vdd*(floor(daccode/64)-2*floor(daccode/128))}
Vdac5    dac5    0  {vdd*(floor(daccode/32)-2*floor(daccode/64))}
Vdac4    dac4    0  {vdd*(floor(daccode/16)-2*floor(daccode/32))}
Vdac3    dac3    0  {vdd*(floor(daccode/8)-2*floor(daccode/16))}
Vdac2    dac2    0  {vdd*(floor(daccode/4)-2*floor(daccode/8))}
Vdac1    dac1    0  {vdd*(floor(daccode/2)-2*floor(daccode/4))}
Vdac0    dac0    0  {vdd*(floor(daccode/1)-2*floor(daccode/2))}

* -----------------------------------------------------------------------------
* oscillator
* -----------------------------------------------------------------------------
Xrbias   vctrl vref isum iband iv2i stby pbias nbias vdd 0  ring_bias
Xdac     dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+        en idacbias isum vdd 0  integral_dac
Xring    outp outn band2 band1 band0 stop pbias nbias vdd 0  ring

* divider and output buffer inputs
Xloadp   0 vddaux outp  loadp  INVx2_ASAP7_75t_R
Xloadn   0 vddaux outn  loadn  INVx2_ASAP7_75t_R

.options method=trap

* The OSDI transistors have no Newton voltage limiting, and the operating
* point at -40 C stalls without a start near the bias levels.
.nodeset v(iband)=0.3 v(iv2i)=0.3 v(idacbias)=0.2 v(isum)=0.4 v(pbias)=0.4 v(nbias)=0.3

* -----------------------------------------------------------------------------
* runs
* -----------------------------------------------------------------------------
* The ring starts from its stopped state with every bias at its operating
* point, so two periods after the second rising edge are already settled.
* A step of at most 2 ps keeps 50 steps in the fastest period.
* Each band runs six codes: DAC 0 and 4095, vctrl 25 mV either side of vref
* at DAC 2048, and DAC 2048 less and plus 256. A run whose edges do not all
* arrive is repeated twice as long, since a failed measure keeps its old value.
.control
set num_threads=1
save v(outp) v(vhalf) v(vdd) i(vdd)
set guess = 1.5e9

foreach band 0 1 2 3 4 5 6 7
  foreach run 1 2 3 4 5 6
    let code = 2048
    let dv = 0
    if $run = 1
      let code = 0
    end
    if $run = 2
      let code = 4095
    end
    if $run = 3
      let dv = -0.025
    end
    if $run = 4
      let dv = 0.025
    end
    if $run = 5
      let code = 1792
    end
    if $run = 6
      let code = 2304
    end
    alterparam bandcode = $band
    alterparam daccode = $&code
    alterparam dvctrl = $&dv
    reset

    let tend = 5.2 / $guess
    set tstop = "$&tend"
    set found = 0
    repeat 4
      tran 1p $tstop 0 2p
      let ta = -1
      let tb = -1
      meas tran ta when v(outp)=v(vhalf) rise=2
      meas tran tb when v(outp)=v(vhalf) rise=4
      if tb > 0
        let psupply = -v(vdd) * i(vdd)
        meas tran pavg avg psupply from=$&ta to=$&tb
        let freq = 2 / (tb - ta)
        let pmw = pavg * 1e3
        set freq = "$&freq"
        set pmw = "$&pmw"
        set found = 1
        destroy all
        break
      end
      let tend = 2 * $tstop
      set tstop = "$&tend"
      destroy all
    end
    if $found = 0
      echo "error: band $band run $run does not oscillate"
      quit 1
    end
    if $run = 1
      let next = 0.97 * $freq
      set guess = "$&next"
    end
    set f{$run} = $freq
    set p{$run} = $pmw
  end

  let flo = $f1 / 1e9
  let fhi = $f2 / 1e9
  let kv = ($f4 - $f3) / 0.05 / 1e9
  let kdac = ($f6 - $f5) / 512 / 1e3
  echo "fband{$band}_lo_ghz = $&flo"
  echo "fband{$band}_hi_ghz = $&fhi"
  echo "kv{$band}_ghz_per_v = $&kv"
  echo "kdac{$band}_khz_per_lsb = $&kdac"
  if $band = 7
    echo "pring_mw = $p2"
  end
end
.endc

.end

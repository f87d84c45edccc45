bias testbench: output currents, vref, power, standby and start-up
* =============================================================================
* bias.sp    bias currents, standby and power-up start
* =============================================================================
.options method=trap

* -----------------------------------------------------------------------------
* supplies and stimulus
* -----------------------------------------------------------------------------
* Both supplies ramp from zero in the transient, while the operating points
* take the dc value.
Vdd    vdd    0  dc {vdd} pwl(0 0 100n {vdd})
Vdl    vdl    0  dc {vdd} pwl(0 0 100n {vdd})

* standby driver
Vsin   sin    0  dc 0
Xdr1   0 vdl sin  sinb  INVx1_ASAP7_75t_R
Xdr2   0 vdl sinb stby  INVx1_ASAP7_75t_R

* -----------------------------------------------------------------------------
* device under test and consumer diodes
* -----------------------------------------------------------------------------
Xdut   stby vref ipump idac iband iota iv2i vdd 0  bias

Vmp    ipump  lp  0
Vmd    idac   ld  0
Vmb    iband  lb  0
Vmo    iota   lo  0
Vmv    iv2i   lv  0
Nlp    lp  lp  0  0  nmos_lvt  l=40n nfin=2
Nld    ld  ld  0  0  nmos_lvt  l=40n nfin=2
Nlb    lb  lb  0  0  nmos_lvt  l=40n nfin=4
Nlo    lo  lo  0  0  nmos_lvt  l=20n nfin=2
Nlv    lv  lv  0  0  nmos_lvt  l=20n nfin=1

.control
set num_threads=1

* running
op
let vsupply  = v(vdd)
let ipump    = i(Vmp)*1e6
let idac     = i(Vmd)*1e6
let iband    = i(Vmb)*1e6
let iota     = i(Vmo)*1e6
let iv2i     = i(Vmv)*1e6
let vref     = v(vref)
let pbias    = -i(Vdd)*v(vdd)*1e6
set iota_run = "$&iota"
echo "ipump_ua = $&ipump"
echo "idac_ua = $&idac"
echo "iband_ua = $&iband"
echo "iota_ua = $&iota"
echo "iv2i_ua = $&iv2i"
echo "vref_v = $&vref"
echo "pbias_uw = $&pbias"

* unit device of the constant-gm core
let unit_ua_fin = @n.xdut.nga3[ids]*1e6/2
let unit_gm_us  = @n.xdut.nga3[gm]*1e6
let unit_gm_r1  = @n.xdut.nga3[gm]*@r.xdut.r1[resistance]
echo "unit_ua_fin = $&unit_ua_fin"
echo "unit_gm_us = $&unit_gm_us"
echo "unit_gm_r1 = $&unit_gm_r1"

* standby
alter Vsin dc = $&vsupply
op
let ipump    = i(Vmp)*1e6
let idac     = i(Vmd)*1e6
let iband    = i(Vmb)*1e6
let iota     = i(Vmo)*1e6
let iv2i     = i(Vmv)*1e6
let vref     = v(vref)
let pbias    = -i(Vdd)*v(vdd)*1e6
echo "ipump_stby_ua = $&ipump"
echo "idac_stby_ua = $&idac"
echo "iband_stby_ua = $&iband"
echo "iota_stby_ua = $&iota"
echo "iv2i_stby_ua = $&iv2i"
echo "vref_stby_v = $&vref"
echo "pbias_stby_uw = $&pbias"

* start-up from the supply ramp
alter Vsin dc = 0
tran 10p 1u 0 20p
meas tran iota_1us find i(Vmo) at=1u
let error_pct = 100*abs(iota_1us*1e6 - $iota_run)/$iota_run
let startup_ok = 0
if error_pct < 10
  let startup_ok = 1
end
let settle_level = 0.9e-6*$iota_run
let settle = -1
meas tran settle when i(Vmo)=$&settle_level rise=1
let settle_ns = settle*1e9
echo "startup_error_pct = $&error_pct"
echo "startup_settle_ns = $&settle_ns"
echo "startup_ok = $&startup_ok"
.endc
.end

* =============================================================================
* integral_dac.sp    12-bit nested-thermometer current DAC
* =============================================================================
.subckt integral_dac dac11 dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ en ibias iout vdd vss

* -----------------------------------------------------------------------------
* bias and standby
* -----------------------------------------------------------------------------
* The 4 uA reference runs through two stacked diodes, in standby as well. The
* lower one copies a coarse source and sets ngate through the filter, the
* upper one sets ibias for the cascodes and the middle dividers. Standby opens
* the common source rail of the coarse sources, so no gate is isolated and
* nothing drifts however long the standby lasts.
Nkg      ibias   ibias   nraw    vss   nmos_slvt l=100n  nfin=32    $ low threshold, puts the coarse drains near 0.2 V
Nref     nraw    nraw    sref    vss   nmos_lvt  l=600n  nfin=48    $ replica of one coarse source
Nsref    sref    vdd     vss     vss   nmos_lvt  l=20n   nfin=4     $ replica of one unit of the rail switch
Nrail    srail   en      vss     vss   nmos_lvt  l=20n   nfin=64    $ 5 mV under the 16 sources
Rfilt    nraw    ngate   {2meg*res_scale}
Cfilt    ngate   vss     {4p*cap_scale}                             $ smaller kick from the source channels at wake
Ccasc    ibias   vss     {8p*cap_scale}                             $ absorbs the cascode channel charge at the standby edges

* wake charge compensation
* At wake the coarse sources fill their channels and their rail falls, which
* takes about 19 fC from ngate, and the filter would need microseconds to
* give it back after a long standby. Ncomp, with about half the gate area of
* the sources, has its channel formed in standby and emptied in operation,
* so it returns most of that charge at the same edge.
Nenxp    enx     enb     vdd     vdd   pmos_lvt  l=20n   nfin=8       $ own driver, keeps 0.5 pF off en
Nenxn    enx     enb     vss     vss   nmos_lvt  l=20n   nfin=8
Ncomp    enx     ngate   enx     vss   nmos_lvt  l=600n  nfin=352     $ sized for the least error over tt, ss and ff

* code complements
Nip11    dac11b  dac11   vdd     vdd   pmos_lvt  l=20n   nfin=1       $ drives 8 tree gates of 64 fins
Nin11    dac11b  dac11   vss     vss   nmos_lvt  l=20n   nfin=1
Nip10    dac10b  dac10   vdd     vdd   pmos_lvt  l=20n   nfin=1
Nin10    dac10b  dac10   vss     vss   nmos_lvt  l=20n   nfin=1
Nip9     dac9b   dac9    vdd     vdd   pmos_lvt  l=20n   nfin=1
Nin9     dac9b   dac9    vss     vss   nmos_lvt  l=20n   nfin=1
Nip8     dac8b   dac8    vdd     vdd   pmos_lvt  l=20n   nfin=1
Nin8     dac8b   dac8    vss     vss   nmos_lvt  l=20n   nfin=1
Nenp     enb     en      vdd     vdd   pmos_lvt  l=20n   nfin=1
Nenn     enb     en      vss     vss   nmos_lvt  l=20n   nfin=1

* -----------------------------------------------------------------------------
* coarse level, dac11..dac8
* -----------------------------------------------------------------------------
* Sources below code a reach the output through their cascode, source a feeds
* the middle dividers through the select tree, and the sources above a dump.
* Each cascode replicates the eight middle dividers at the same gate and
* current, so a source sees the same drain voltage whether it is divided or
* output.
*
* The levels nest, which makes the DAC monotonic under any mismatch. Before a
* carry the output holds only a share below one of the divided element, and
* after it the whole element, so every carry step is positive. The steps
* inside a level are positive for the same reason one level down, and the
* string of the fine level ends the chain.
Ns0      da0     ngate   srail   vss   nmos_lvt  l=600n  nfin=48      $ 4 uA, 0.75 mV threshold sigma
Ns1      da1     ngate   srail   vss   nmos_lvt  l=600n  nfin=48
Ns2      da2     ngate   srail   vss   nmos_lvt  l=600n  nfin=48
Ns3      da3     ngate   srail   vss   nmos_lvt  l=600n  nfin=48
Ns4      da4     ngate   srail   vss   nmos_lvt  l=600n  nfin=48
Ns5      da5     ngate   srail   vss   nmos_lvt  l=600n  nfin=48
Ns6      da6     ngate   srail   vss   nmos_lvt  l=600n  nfin=48
Ns7      da7     ngate   srail   vss   nmos_lvt  l=600n  nfin=48
Ns8      da8     ngate   srail   vss   nmos_lvt  l=600n  nfin=48
Ns9      da9     ngate   srail   vss   nmos_lvt  l=600n  nfin=48
Ns10     da10    ngate   srail   vss   nmos_lvt  l=600n  nfin=48
Ns11     da11    ngate   srail   vss   nmos_lvt  l=600n  nfin=48
Ns12     da12    ngate   srail   vss   nmos_lvt  l=600n  nfin=48
Ns13     da13    ngate   srail   vss   nmos_lvt  l=600n  nfin=48
Ns14     da14    ngate   srail   vss   nmos_lvt  l=600n  nfin=48
Ns15     da15    ngate   srail   vss   nmos_lvt  l=600n  nfin=48

Nk0      ca0     ibias   da0     vss   nmos_lvt  l=800n  nfin=120     $ eight dividers less 6 %, which offsets the select tree drop
Nk1      ca1     ibias   da1     vss   nmos_lvt  l=800n  nfin=120
Nk2      ca2     ibias   da2     vss   nmos_lvt  l=800n  nfin=120
Nk3      ca3     ibias   da3     vss   nmos_lvt  l=800n  nfin=120
Nk4      ca4     ibias   da4     vss   nmos_lvt  l=800n  nfin=120
Nk5      ca5     ibias   da5     vss   nmos_lvt  l=800n  nfin=120
Nk6      ca6     ibias   da6     vss   nmos_lvt  l=800n  nfin=120
Nk7      ca7     ibias   da7     vss   nmos_lvt  l=800n  nfin=120
Nk8      ca8     ibias   da8     vss   nmos_lvt  l=800n  nfin=120
Nk9      ca9     ibias   da9     vss   nmos_lvt  l=800n  nfin=120
Nk10     ca10    ibias   da10    vss   nmos_lvt  l=800n  nfin=120
Nk11     ca11    ibias   da11    vss   nmos_lvt  l=800n  nfin=120
Nk12     ca12    ibias   da12    vss   nmos_lvt  l=800n  nfin=120
Nk13     ca13    ibias   da13    vss   nmos_lvt  l=800n  nfin=120
Nk14     ca14    ibias   da14    vss   nmos_lvt  l=800n  nfin=120
Nk15     ca15    ibias   da15    vss   nmos_lvt  l=800n  nfin=120

* coarse output, cascode i to obus when a > i
* The output and dump switches are lvt. With slvt switches the off leakage
* at 125 C between dump, obus and the divided cascode drain gave 1 LSB of DNL
* at the coarse carries.
Noa1     ca0     dac11   obus    vss   nmos_lvt  l=20n   nfin=8       $ drain side of the cascode, 80 mV left at ss and -40 C
Noa2     ca1     dac11   obus    vss   nmos_lvt  l=20n   nfin=8
Noa3     ca2     dac11   obus    vss   nmos_lvt  l=20n   nfin=8
Noa4     ca3     dac11   obus    vss   nmos_lvt  l=20n   nfin=8
Noa5     ca4     dac11   obus    vss   nmos_lvt  l=20n   nfin=8
Noa6     ca5     dac11   obus    vss   nmos_lvt  l=20n   nfin=8
Noa7     ca6     dac11   obus    vss   nmos_lvt  l=20n   nfin=8
Noa8     ca7     dac11   obus    vss   nmos_lvt  l=20n   nfin=8
Noa9     oa      dac11   obus    vss   nmos_lvt  l=20n   nfin=56
Noa10    ca8     dac10   oa      vss   nmos_lvt  l=20n   nfin=8
Noa11    ca9     dac10   oa      vss   nmos_lvt  l=20n   nfin=8
Noa12    ca10    dac10   oa      vss   nmos_lvt  l=20n   nfin=8
Noa13    ca11    dac10   oa      vss   nmos_lvt  l=20n   nfin=8
Noa14    oar     dac10   oa      vss   nmos_lvt  l=20n   nfin=24
Noa15    ca12    dac9    oar     vss   nmos_lvt  l=20n   nfin=8
Noa16    ca13    dac9    oar     vss   nmos_lvt  l=20n   nfin=8
Noa17    oarr    dac9    oar     vss   nmos_lvt  l=20n   nfin=8
Noa18    ca14    dac8    oarr    vss   nmos_lvt  l=20n   nfin=8
Noa19    ca12    dac8    oar     vss   nmos_lvt  l=20n   nfin=8
Noa20    ca8     dac9    oa      vss   nmos_lvt  l=20n   nfin=8
Noa21    ca9     dac9    oa      vss   nmos_lvt  l=20n   nfin=8
Noa22    oarl    dac9    oa      vss   nmos_lvt  l=20n   nfin=8
Noa23    ca10    dac8    oarl    vss   nmos_lvt  l=20n   nfin=8
Noa24    ca8     dac8    oa      vss   nmos_lvt  l=20n   nfin=8
Noa25    ca0     dac10   obus    vss   nmos_lvt  l=20n   nfin=8
Noa26    ca1     dac10   obus    vss   nmos_lvt  l=20n   nfin=8
Noa27    ca2     dac10   obus    vss   nmos_lvt  l=20n   nfin=8
Noa28    ca3     dac10   obus    vss   nmos_lvt  l=20n   nfin=8
Noa29    oal     dac10   obus    vss   nmos_lvt  l=20n   nfin=24
Noa30    ca4     dac9    oal     vss   nmos_lvt  l=20n   nfin=8
Noa31    ca5     dac9    oal     vss   nmos_lvt  l=20n   nfin=8
Noa32    oalr    dac9    oal     vss   nmos_lvt  l=20n   nfin=8
Noa33    ca6     dac8    oalr    vss   nmos_lvt  l=20n   nfin=8
Noa34    ca4     dac8    oal     vss   nmos_lvt  l=20n   nfin=8
Noa35    ca0     dac9    obus    vss   nmos_lvt  l=20n   nfin=8
Noa36    ca1     dac9    obus    vss   nmos_lvt  l=20n   nfin=8
Noa37    oall    dac9    obus    vss   nmos_lvt  l=20n   nfin=8
Noa38    ca2     dac8    oall    vss   nmos_lvt  l=20n   nfin=8
Noa39    ca0     dac8    obus    vss   nmos_lvt  l=20n   nfin=8

* coarse dump, cascode i to dump when a < i
Nua1     ca15    dac11   dump    vdd   pmos_lvt  l=20n   nfin=8       $ 0.45 V source, off with the gate at vdd
Nua2     ca14    dac11   dump    vdd   pmos_lvt  l=20n   nfin=8
Nua3     ca13    dac11   dump    vdd   pmos_lvt  l=20n   nfin=8
Nua4     ca12    dac11   dump    vdd   pmos_lvt  l=20n   nfin=8
Nua5     ca11    dac11   dump    vdd   pmos_lvt  l=20n   nfin=8
Nua6     ca10    dac11   dump    vdd   pmos_lvt  l=20n   nfin=8
Nua7     ca9     dac11   dump    vdd   pmos_lvt  l=20n   nfin=8
Nua8     ca8     dac11   dump    vdd   pmos_lvt  l=20n   nfin=8
Nua9     ua      dac11   dump    vdd   pmos_lvt  l=20n   nfin=56
Nua10    ca7     dac10   ua      vdd   pmos_lvt  l=20n   nfin=8
Nua11    ca6     dac10   ua      vdd   pmos_lvt  l=20n   nfin=8
Nua12    ca5     dac10   ua      vdd   pmos_lvt  l=20n   nfin=8
Nua13    ca4     dac10   ua      vdd   pmos_lvt  l=20n   nfin=8
Nua14    uar     dac10   ua      vdd   pmos_lvt  l=20n   nfin=24
Nua15    ca3     dac9    uar     vdd   pmos_lvt  l=20n   nfin=8
Nua16    ca2     dac9    uar     vdd   pmos_lvt  l=20n   nfin=8
Nua17    uarr    dac9    uar     vdd   pmos_lvt  l=20n   nfin=8
Nua18    ca1     dac8    uarr    vdd   pmos_lvt  l=20n   nfin=8
Nua19    ca3     dac8    uar     vdd   pmos_lvt  l=20n   nfin=8
Nua20    ca7     dac9    ua      vdd   pmos_lvt  l=20n   nfin=8
Nua21    ca6     dac9    ua      vdd   pmos_lvt  l=20n   nfin=8
Nua22    uarl    dac9    ua      vdd   pmos_lvt  l=20n   nfin=8
Nua23    ca5     dac8    uarl    vdd   pmos_lvt  l=20n   nfin=8
Nua24    ca7     dac8    ua      vdd   pmos_lvt  l=20n   nfin=8
Nua25    ca15    dac10   dump    vdd   pmos_lvt  l=20n   nfin=8
Nua26    ca14    dac10   dump    vdd   pmos_lvt  l=20n   nfin=8
Nua27    ca13    dac10   dump    vdd   pmos_lvt  l=20n   nfin=8
Nua28    ca12    dac10   dump    vdd   pmos_lvt  l=20n   nfin=8
Nua29    ual     dac10   dump    vdd   pmos_lvt  l=20n   nfin=24
Nua30    ca11    dac9    ual     vdd   pmos_lvt  l=20n   nfin=8
Nua31    ca10    dac9    ual     vdd   pmos_lvt  l=20n   nfin=8
Nua32    ualr    dac9    ual     vdd   pmos_lvt  l=20n   nfin=8
Nua33    ca9     dac8    ualr    vdd   pmos_lvt  l=20n   nfin=8
Nua34    ca11    dac8    ual     vdd   pmos_lvt  l=20n   nfin=8
Nua35    ca15    dac9    dump    vdd   pmos_lvt  l=20n   nfin=8
Nua36    ca14    dac9    dump    vdd   pmos_lvt  l=20n   nfin=8
Nua37    uall    dac9    dump    vdd   pmos_lvt  l=20n   nfin=8
Nua38    ca13    dac8    uall    vdd   pmos_lvt  l=20n   nfin=8
Nua39    ca15    dac8    dump    vdd   pmos_lvt  l=20n   nfin=8

* coarse select tree, source a to the middle dividers
Nta1     da0     dac8b   ta00    vss   nmos_rvt  l=20n   nfin=64      $ high threshold, leaks under 1 nA at 125 C
Nta2     da1     dac8    ta00    vss   nmos_rvt  l=20n   nfin=64
Nta3     da2     dac8b   ta01    vss   nmos_rvt  l=20n   nfin=64
Nta4     da3     dac8    ta01    vss   nmos_rvt  l=20n   nfin=64
Nta5     da4     dac8b   ta02    vss   nmos_rvt  l=20n   nfin=64
Nta6     da5     dac8    ta02    vss   nmos_rvt  l=20n   nfin=64
Nta7     da6     dac8b   ta03    vss   nmos_rvt  l=20n   nfin=64
Nta8     da7     dac8    ta03    vss   nmos_rvt  l=20n   nfin=64
Nta9     da8     dac8b   ta04    vss   nmos_rvt  l=20n   nfin=64
Nta10    da9     dac8    ta04    vss   nmos_rvt  l=20n   nfin=64
Nta11    da10    dac8b   ta05    vss   nmos_rvt  l=20n   nfin=64
Nta12    da11    dac8    ta05    vss   nmos_rvt  l=20n   nfin=64
Nta13    da12    dac8b   ta06    vss   nmos_rvt  l=20n   nfin=64
Nta14    da13    dac8    ta06    vss   nmos_rvt  l=20n   nfin=64
Nta15    da14    dac8b   ta07    vss   nmos_rvt  l=20n   nfin=64
Nta16    da15    dac8    ta07    vss   nmos_rvt  l=20n   nfin=64
Nta17    ta00    dac9b   ta10    vss   nmos_rvt  l=20n   nfin=64
Nta18    ta01    dac9    ta10    vss   nmos_rvt  l=20n   nfin=64
Nta19    ta02    dac9b   ta11    vss   nmos_rvt  l=20n   nfin=64
Nta20    ta03    dac9    ta11    vss   nmos_rvt  l=20n   nfin=64
Nta21    ta04    dac9b   ta12    vss   nmos_rvt  l=20n   nfin=64
Nta22    ta05    dac9    ta12    vss   nmos_rvt  l=20n   nfin=64
Nta23    ta06    dac9b   ta13    vss   nmos_rvt  l=20n   nfin=64
Nta24    ta07    dac9    ta13    vss   nmos_rvt  l=20n   nfin=64
Nta25    ta10    dac10b  ta20    vss   nmos_rvt  l=20n   nfin=64
Nta26    ta11    dac10   ta20    vss   nmos_rvt  l=20n   nfin=64
Nta27    ta12    dac10b  ta21    vss   nmos_rvt  l=20n   nfin=64
Nta28    ta13    dac10   ta21    vss   nmos_rvt  l=20n   nfin=64
Nta29    ta20    dac11b  sb      vss   nmos_rvt  l=20n   nfin=64
Nta30    ta21    dac11   sb      vss   nmos_rvt  l=20n   nfin=64

* -----------------------------------------------------------------------------
* middle level, dac7..dac5
* -----------------------------------------------------------------------------
* The eight dividers share the current of coarse source a. Dividers below b
* go to the output, divider b feeds the fine string, and the others dump.
Nd0      db0     ibias   sb      vss   nmos_lvt  l=800n  nfin=16      $ 500 nA each, 1.15 mV threshold sigma
Nd1      db1     ibias   sb      vss   nmos_lvt  l=800n  nfin=16
Nd2      db2     ibias   sb      vss   nmos_lvt  l=800n  nfin=16
Nd3      db3     ibias   sb      vss   nmos_lvt  l=800n  nfin=16
Nd4      db4     ibias   sb      vss   nmos_lvt  l=800n  nfin=16
Nd5      db5     ibias   sb      vss   nmos_lvt  l=800n  nfin=16
Nd6      db6     ibias   sb      vss   nmos_lvt  l=800n  nfin=16
Nd7      db7     ibias   sb      vss   nmos_lvt  l=800n  nfin=16

* middle output, divider j to obus when b > j
Nob1     db0     dac7    obus    vss   nmos_lvt  l=20n   nfin=4       $ 500 nA at most in a path
Nob2     db1     dac7    obus    vss   nmos_lvt  l=20n   nfin=4
Nob3     db2     dac7    obus    vss   nmos_lvt  l=20n   nfin=4
Nob4     db3     dac7    obus    vss   nmos_lvt  l=20n   nfin=4
Nob5     ob      dac7    obus    vss   nmos_lvt  l=20n   nfin=4
Nob6     db4     dac6    ob      vss   nmos_lvt  l=20n   nfin=4
Nob7     db5     dac6    ob      vss   nmos_lvt  l=20n   nfin=4
Nob8     obr     dac6    ob      vss   nmos_lvt  l=20n   nfin=4
Nob9     db6     dac5    obr     vss   nmos_lvt  l=20n   nfin=4
Nob10    db4     dac5    ob      vss   nmos_lvt  l=20n   nfin=4
Nob11    db0     dac6    obus    vss   nmos_lvt  l=20n   nfin=4
Nob12    db1     dac6    obus    vss   nmos_lvt  l=20n   nfin=4
Nob13    obl     dac6    obus    vss   nmos_lvt  l=20n   nfin=4
Nob14    db2     dac5    obl     vss   nmos_lvt  l=20n   nfin=4
Nob15    db0     dac5    obus    vss   nmos_lvt  l=20n   nfin=4

* middle dump, divider j to dump when b < j
Nub1     db7     dac7    dump    vdd   pmos_lvt  l=20n   nfin=4       $ 500 nA at most in a path
Nub2     db6     dac7    dump    vdd   pmos_lvt  l=20n   nfin=4
Nub3     db5     dac7    dump    vdd   pmos_lvt  l=20n   nfin=4
Nub4     db4     dac7    dump    vdd   pmos_lvt  l=20n   nfin=4
Nub5     ub      dac7    dump    vdd   pmos_lvt  l=20n   nfin=4
Nub6     db3     dac6    ub      vdd   pmos_lvt  l=20n   nfin=4
Nub7     db2     dac6    ub      vdd   pmos_lvt  l=20n   nfin=4
Nub8     ubr     dac6    ub      vdd   pmos_lvt  l=20n   nfin=4
Nub9     db1     dac5    ubr     vdd   pmos_lvt  l=20n   nfin=4
Nub10    db3     dac5    ub      vdd   pmos_lvt  l=20n   nfin=4
Nub11    db7     dac6    dump    vdd   pmos_lvt  l=20n   nfin=4
Nub12    db6     dac6    dump    vdd   pmos_lvt  l=20n   nfin=4
Nub13    ubl     dac6    dump    vdd   pmos_lvt  l=20n   nfin=4
Nub14    db5     dac5    ubl     vdd   pmos_lvt  l=20n   nfin=4
Nub15    db7     dac5    dump    vdd   pmos_lvt  l=20n   nfin=4

* middle select tree, divider b to the fine string
Ntb1     db0     dac5    tb00    vdd   pmos_slvt l=20n   nfin=4       $ PMOS for a 0, both well on near 0.45 V
Ntb2     db1     dac5    tb00    vss   nmos_slvt l=20n   nfin=4
Ntb3     db2     dac5    tb01    vdd   pmos_slvt l=20n   nfin=4
Ntb4     db3     dac5    tb01    vss   nmos_slvt l=20n   nfin=4
Ntb5     db4     dac5    tb02    vdd   pmos_slvt l=20n   nfin=4
Ntb6     db5     dac5    tb02    vss   nmos_slvt l=20n   nfin=4
Ntb7     db6     dac5    tb03    vdd   pmos_slvt l=20n   nfin=4
Ntb8     db7     dac5    tb03    vss   nmos_slvt l=20n   nfin=4
Ntb9     tb00    dac6    tb10    vdd   pmos_slvt l=20n   nfin=4
Ntb10    tb01    dac6    tb10    vss   nmos_slvt l=20n   nfin=4
Ntb11    tb02    dac6    tb11    vdd   pmos_slvt l=20n   nfin=4
Ntb12    tb03    dac6    tb11    vss   nmos_slvt l=20n   nfin=4
Ntb13    tb10    dac7    sc      vdd   pmos_slvt l=20n   nfin=4
Ntb14    tb11    dac7    sc      vss   nmos_slvt l=20n   nfin=4

* -----------------------------------------------------------------------------
* fine level, dac4..dac0
* -----------------------------------------------------------------------------
* Divider b is injected into tap c of a 32-segment string from dump to the
* output, so that c/32 of it reaches the output. Moving the tap towards the
* output end can only raise that share, whatever the segment values, and tap
* 0 is the dump node itself, so every code step is positive by construction.
* The tree takes dac0 at its root, so that an LSB step switches two devices.
R1       dump    tap1    {5k*res_scale}                               $ 20 mV at the middle tap with 500 nA
R2       tap1    tap2    {5k*res_scale}
R3       tap2    tap3    {5k*res_scale}
R4       tap3    tap4    {5k*res_scale}
R5       tap4    tap5    {5k*res_scale}
R6       tap5    tap6    {5k*res_scale}
R7       tap6    tap7    {5k*res_scale}
R8       tap7    tap8    {5k*res_scale}
R9       tap8    tap9    {5k*res_scale}
R10      tap9    tap10   {5k*res_scale}
R11      tap10   tap11   {5k*res_scale}
R12      tap11   tap12   {5k*res_scale}
R13      tap12   tap13   {5k*res_scale}
R14      tap13   tap14   {5k*res_scale}
R15      tap14   tap15   {5k*res_scale}
R16      tap15   tap16   {5k*res_scale}
R17      tap16   tap17   {5k*res_scale}
R18      tap17   tap18   {5k*res_scale}
R19      tap18   tap19   {5k*res_scale}
R20      tap19   tap20   {5k*res_scale}
R21      tap20   tap21   {5k*res_scale}
R22      tap21   tap22   {5k*res_scale}
R23      tap22   tap23   {5k*res_scale}
R24      tap23   tap24   {5k*res_scale}
R25      tap24   tap25   {5k*res_scale}
R26      tap25   tap26   {5k*res_scale}
R27      tap26   tap27   {5k*res_scale}
R28      tap27   tap28   {5k*res_scale}
R29      tap28   tap29   {5k*res_scale}
R30      tap29   tap30   {5k*res_scale}
R31      tap30   tap31   {5k*res_scale}
R32      tap31   obus    {5k*res_scale}

* fine select tree, string tap c to divider b
* The select trees stay slvt. With lvt trees the DNL at the 32-code carries
* rose to 0.33 LSB at ss and -40 C.
Ntc1     dump    dac4    tc00    vdd   pmos_slvt l=20n   nfin=4       $ in series with a current, drop does not matter
Ntc2     tap16   dac4    tc00    vss   nmos_slvt l=20n   nfin=4
Ntc3     tap8    dac4    tc01    vdd   pmos_slvt l=20n   nfin=4
Ntc4     tap24   dac4    tc01    vss   nmos_slvt l=20n   nfin=4
Ntc5     tap4    dac4    tc02    vdd   pmos_slvt l=20n   nfin=4
Ntc6     tap20   dac4    tc02    vss   nmos_slvt l=20n   nfin=4
Ntc7     tap12   dac4    tc03    vdd   pmos_slvt l=20n   nfin=4
Ntc8     tap28   dac4    tc03    vss   nmos_slvt l=20n   nfin=4
Ntc9     tap2    dac4    tc04    vdd   pmos_slvt l=20n   nfin=4
Ntc10    tap18   dac4    tc04    vss   nmos_slvt l=20n   nfin=4
Ntc11    tap10   dac4    tc05    vdd   pmos_slvt l=20n   nfin=4
Ntc12    tap26   dac4    tc05    vss   nmos_slvt l=20n   nfin=4
Ntc13    tap6    dac4    tc06    vdd   pmos_slvt l=20n   nfin=4
Ntc14    tap22   dac4    tc06    vss   nmos_slvt l=20n   nfin=4
Ntc15    tap14   dac4    tc07    vdd   pmos_slvt l=20n   nfin=4
Ntc16    tap30   dac4    tc07    vss   nmos_slvt l=20n   nfin=4
Ntc17    tap1    dac4    tc08    vdd   pmos_slvt l=20n   nfin=4
Ntc18    tap17   dac4    tc08    vss   nmos_slvt l=20n   nfin=4
Ntc19    tap9    dac4    tc09    vdd   pmos_slvt l=20n   nfin=4
Ntc20    tap25   dac4    tc09    vss   nmos_slvt l=20n   nfin=4
Ntc21    tap5    dac4    tc0a    vdd   pmos_slvt l=20n   nfin=4
Ntc22    tap21   dac4    tc0a    vss   nmos_slvt l=20n   nfin=4
Ntc23    tap13   dac4    tc0b    vdd   pmos_slvt l=20n   nfin=4
Ntc24    tap29   dac4    tc0b    vss   nmos_slvt l=20n   nfin=4
Ntc25    tap3    dac4    tc0c    vdd   pmos_slvt l=20n   nfin=4
Ntc26    tap19   dac4    tc0c    vss   nmos_slvt l=20n   nfin=4
Ntc27    tap11   dac4    tc0d    vdd   pmos_slvt l=20n   nfin=4
Ntc28    tap27   dac4    tc0d    vss   nmos_slvt l=20n   nfin=4
Ntc29    tap7    dac4    tc0e    vdd   pmos_slvt l=20n   nfin=4
Ntc30    tap23   dac4    tc0e    vss   nmos_slvt l=20n   nfin=4
Ntc31    tap15   dac4    tc0f    vdd   pmos_slvt l=20n   nfin=4
Ntc32    tap31   dac4    tc0f    vss   nmos_slvt l=20n   nfin=4
Ntc33    tc00    dac3    tc10    vdd   pmos_slvt l=20n   nfin=4
Ntc34    tc01    dac3    tc10    vss   nmos_slvt l=20n   nfin=4
Ntc35    tc02    dac3    tc11    vdd   pmos_slvt l=20n   nfin=4
Ntc36    tc03    dac3    tc11    vss   nmos_slvt l=20n   nfin=4
Ntc37    tc04    dac3    tc12    vdd   pmos_slvt l=20n   nfin=4
Ntc38    tc05    dac3    tc12    vss   nmos_slvt l=20n   nfin=4
Ntc39    tc06    dac3    tc13    vdd   pmos_slvt l=20n   nfin=4
Ntc40    tc07    dac3    tc13    vss   nmos_slvt l=20n   nfin=4
Ntc41    tc08    dac3    tc14    vdd   pmos_slvt l=20n   nfin=4
Ntc42    tc09    dac3    tc14    vss   nmos_slvt l=20n   nfin=4
Ntc43    tc0a    dac3    tc15    vdd   pmos_slvt l=20n   nfin=4
Ntc44    tc0b    dac3    tc15    vss   nmos_slvt l=20n   nfin=4
Ntc45    tc0c    dac3    tc16    vdd   pmos_slvt l=20n   nfin=4
Ntc46    tc0d    dac3    tc16    vss   nmos_slvt l=20n   nfin=4
Ntc47    tc0e    dac3    tc17    vdd   pmos_slvt l=20n   nfin=4
Ntc48    tc0f    dac3    tc17    vss   nmos_slvt l=20n   nfin=4
Ntc49    tc10    dac2    tc20    vdd   pmos_slvt l=20n   nfin=4
Ntc50    tc11    dac2    tc20    vss   nmos_slvt l=20n   nfin=4
Ntc51    tc12    dac2    tc21    vdd   pmos_slvt l=20n   nfin=4
Ntc52    tc13    dac2    tc21    vss   nmos_slvt l=20n   nfin=4
Ntc53    tc14    dac2    tc22    vdd   pmos_slvt l=20n   nfin=4
Ntc54    tc15    dac2    tc22    vss   nmos_slvt l=20n   nfin=4
Ntc55    tc16    dac2    tc23    vdd   pmos_slvt l=20n   nfin=4
Ntc56    tc17    dac2    tc23    vss   nmos_slvt l=20n   nfin=4
Ntc57    tc20    dac1    tc30    vdd   pmos_slvt l=20n   nfin=4
Ntc58    tc21    dac1    tc30    vss   nmos_slvt l=20n   nfin=4
Ntc59    tc22    dac1    tc31    vdd   pmos_slvt l=20n   nfin=4
Ntc60    tc23    dac1    tc31    vss   nmos_slvt l=20n   nfin=4
Ntc61    tc30    dac0    sc      vdd   pmos_slvt l=20n   nfin=4
Ntc62    tc31    dac0    sc      vss   nmos_slvt l=20n   nfin=4

* -----------------------------------------------------------------------------
* dump load, output enable and node ties
* -----------------------------------------------------------------------------
* Every current that is not output ends in one diode, so that its voltage
* moves smoothly with the code. The diode has about the density of the ring
* bias summing diode and a standing 84 uA, which keep it within a few tens of
* mV of the output.
Npd      dump    dump    dsup    vdd   pmos_slvt l=40n   nfin=96    $ 84 to 148 uA
Npsup    dsup    enb     vdd     vdd   pmos_slvt l=20n   nfin=128   $ standby cut, under 5 mV
Nbias    dump    nraw    sbias   vss   nmos_lvt  l=40n   nfin=96    $ about 21 coarse units, off the filtered gate so its cut does not kick it
Nbiasen  sbias   en      vss     vss   nmos_slvt l=20n   nfin=64    $ standby cut
Nout     iout    en      obus    vss   nmos_slvt l=20n   nfin=96    $ 64 uA with under 10 mV drop

* output node ties
* Falling gates pull an output-network node that has just lost every path
* about 0.3 V below obus, and leakage then refills it from the output for
* hundreds of ns. Each such node is tied to obus by PMOS switches on the
* same bits, which conduct only while all its own switches are off.
Ntie1    oa      dac11    toa1    vdd   pmos_slvt l=20n   nfin=1   $ on only while the node has no other path
Ntie2    toa1    dac10    toa2    vdd   pmos_slvt l=20n   nfin=1
Ntie3    toa2    dac9     toa3    vdd   pmos_slvt l=20n   nfin=1
Ntie4    toa3    dac8     obus    vdd   pmos_slvt l=20n   nfin=1
Ntie5    oar     dac10    toar1   vdd   pmos_slvt l=20n   nfin=1
Ntie6    toar1   dac9     toar2   vdd   pmos_slvt l=20n   nfin=1
Ntie7    toar2   dac8     obus    vdd   pmos_slvt l=20n   nfin=1
Ntie8    oarr    dac9     toarr1  vdd   pmos_slvt l=20n   nfin=1
Ntie9    toarr1  dac8     obus    vdd   pmos_slvt l=20n   nfin=1
Ntie10   oarl    dac9     toarl1  vdd   pmos_slvt l=20n   nfin=1
Ntie11   toarl1  dac8     obus    vdd   pmos_slvt l=20n   nfin=1
Ntie12   oal     dac10    toal1   vdd   pmos_slvt l=20n   nfin=1
Ntie13   toal1   dac9     toal2   vdd   pmos_slvt l=20n   nfin=1
Ntie14   toal2   dac8     obus    vdd   pmos_slvt l=20n   nfin=1
Ntie15   oalr    dac9     toalr1  vdd   pmos_slvt l=20n   nfin=1
Ntie16   toalr1  dac8     obus    vdd   pmos_slvt l=20n   nfin=1
Ntie17   oall    dac9     toall1  vdd   pmos_slvt l=20n   nfin=1
Ntie18   toall1  dac8     obus    vdd   pmos_slvt l=20n   nfin=1
Ntie19   ob      dac7     tob1    vdd   pmos_slvt l=20n   nfin=1
Ntie20   tob1    dac6     tob2    vdd   pmos_slvt l=20n   nfin=1
Ntie21   tob2    dac5     obus    vdd   pmos_slvt l=20n   nfin=1
Ntie22   obr     dac6     tobr1   vdd   pmos_slvt l=20n   nfin=1
Ntie23   tobr1   dac5     obus    vdd   pmos_slvt l=20n   nfin=1
Ntie24   obl     dac6     tobl1   vdd   pmos_slvt l=20n   nfin=1
Ntie25   tobl1   dac5     obus    vdd   pmos_slvt l=20n   nfin=1

* keepers for the tie and dump-network nodes, which float at some codes
Rktoa1   toa1    obus    {1g*res_scale}
Rktoa2   toa2    obus    {1g*res_scale}
Rktoa3   toa3    obus    {1g*res_scale}
Rktoar1  toar1   obus    {1g*res_scale}
Rktoar2  toar2   obus    {1g*res_scale}
Rktoarr1 toarr1  obus    {1g*res_scale}
Rktoarl1 toarl1  obus    {1g*res_scale}
Rktoal1  toal1   obus    {1g*res_scale}
Rktoal2  toal2   obus    {1g*res_scale}
Rktoalr1 toalr1  obus    {1g*res_scale}
Rktoall1 toall1  obus    {1g*res_scale}
Rktob1   tob1    obus    {1g*res_scale}
Rktob2   tob2    obus    {1g*res_scale}
Rktobr1  tobr1   obus    {1g*res_scale}
Rktobl1  tobl1   obus    {1g*res_scale}
Rkua     ua      dump    {1g*res_scale}
Rkuar    uar     dump    {1g*res_scale}
Rkuarr   uarr    dump    {1g*res_scale}
Rkuarl   uarl    dump    {1g*res_scale}
Rkual    ual     dump    {1g*res_scale}
Rkualr   ualr    dump    {1g*res_scale}
Rkuall   uall    dump    {1g*res_scale}
Rkub     ub      dump    {1g*res_scale}
Rkubr    ubr     dump    {1g*res_scale}
Rkubl    ubl     dump    {1g*res_scale}

* wire loads
Cw1     nraw    vss     {wire_cap}
Cw2     srail   vss     {wire_cap}
Cw3     ngate   vss     {wire_cap}
Cw4     ibias   vss     {wire_cap}
Cw5     enb     vss     {wire_cap}
Cw6     sb      vss     {wire_cap}
Cw7     sc      vss     {wire_cap}
Cw8     obus    vss     {wire_cap}
Cw9     dump    vss     {wire_cap}
Cw10    dsup    vss     {wire_cap}
Cw11    sbias   vss     {wire_cap}
Cw12    dac11b  vss     {wire_cap}
Cw13    dac10b  vss     {wire_cap}
Cw14    dac9b   vss     {wire_cap}
Cw15    dac8b   vss     {wire_cap}
Cw16    da0     vss     {wire_cap}
Cw17    da1     vss     {wire_cap}
Cw18    da2     vss     {wire_cap}
Cw19    da3     vss     {wire_cap}
Cw20    da4     vss     {wire_cap}
Cw21    da5     vss     {wire_cap}
Cw22    da6     vss     {wire_cap}
Cw23    da7     vss     {wire_cap}
Cw24    da8     vss     {wire_cap}
Cw25    da9     vss     {wire_cap}
Cw26    da10    vss     {wire_cap}
Cw27    da11    vss     {wire_cap}
Cw28    da12    vss     {wire_cap}
Cw29    da13    vss     {wire_cap}
Cw30    da14    vss     {wire_cap}
Cw31    da15    vss     {wire_cap}
Cw32    ca0     vss     {wire_cap}
Cw33    ca1     vss     {wire_cap}
Cw34    ca2     vss     {wire_cap}
Cw35    ca3     vss     {wire_cap}
Cw36    ca4     vss     {wire_cap}
Cw37    ca5     vss     {wire_cap}
Cw38    ca6     vss     {wire_cap}
Cw39    ca7     vss     {wire_cap}
Cw40    ca8     vss     {wire_cap}
Cw41    ca9     vss     {wire_cap}
Cw42    ca10    vss     {wire_cap}
Cw43    ca11    vss     {wire_cap}
Cw44    ca12    vss     {wire_cap}
Cw45    ca13    vss     {wire_cap}
Cw46    ca14    vss     {wire_cap}
Cw47    ca15    vss     {wire_cap}
Cw48    db0     vss     {wire_cap}
Cw49    db1     vss     {wire_cap}
Cw50    db2     vss     {wire_cap}
Cw51    db3     vss     {wire_cap}
Cw52    db4     vss     {wire_cap}
Cw53    db5     vss     {wire_cap}
Cw54    db6     vss     {wire_cap}
Cw55    db7     vss     {wire_cap}
Cw56    oa      vss     {wire_cap}
Cw57    oar     vss     {wire_cap}
Cw58    oarr    vss     {wire_cap}
Cw59    oarl    vss     {wire_cap}
Cw60    oal     vss     {wire_cap}
Cw61    oalr    vss     {wire_cap}
Cw62    oall    vss     {wire_cap}
Cw63    ua      vss     {wire_cap}
Cw64    uar     vss     {wire_cap}
Cw65    uarr    vss     {wire_cap}
Cw66    uarl    vss     {wire_cap}
Cw67    ual     vss     {wire_cap}
Cw68    ualr    vss     {wire_cap}
Cw69    uall    vss     {wire_cap}
Cw70    ta00    vss     {wire_cap}
Cw71    ta01    vss     {wire_cap}
Cw72    ta02    vss     {wire_cap}
Cw73    ta03    vss     {wire_cap}
Cw74    ta04    vss     {wire_cap}
Cw75    ta05    vss     {wire_cap}
Cw76    ta06    vss     {wire_cap}
Cw77    ta07    vss     {wire_cap}
Cw78    ta10    vss     {wire_cap}
Cw79    ta11    vss     {wire_cap}
Cw80    ta12    vss     {wire_cap}
Cw81    ta13    vss     {wire_cap}
Cw82    ta20    vss     {wire_cap}
Cw83    ta21    vss     {wire_cap}
Cw84    ob      vss     {wire_cap}
Cw85    obr     vss     {wire_cap}
Cw86    obl     vss     {wire_cap}
Cw87    ub      vss     {wire_cap}
Cw88    ubr     vss     {wire_cap}
Cw89    ubl     vss     {wire_cap}
Cw90    tb00    vss     {wire_cap}
Cw91    tb01    vss     {wire_cap}
Cw92    tb02    vss     {wire_cap}
Cw93    tb03    vss     {wire_cap}
Cw94    tb10    vss     {wire_cap}
Cw95    tb11    vss     {wire_cap}
Cw96    tap1    vss     {wire_cap}
Cw97    tap2    vss     {wire_cap}
Cw98    tap3    vss     {wire_cap}
Cw99    tap4    vss     {wire_cap}
Cw100   tap5    vss     {wire_cap}
Cw101   tap6    vss     {wire_cap}
Cw102   tap7    vss     {wire_cap}
Cw103   tap8    vss     {wire_cap}
Cw104   tap9    vss     {wire_cap}
Cw105   tap10   vss     {wire_cap}
Cw106   tap11   vss     {wire_cap}
Cw107   tap12   vss     {wire_cap}
Cw108   tap13   vss     {wire_cap}
Cw109   tap14   vss     {wire_cap}
Cw110   tap15   vss     {wire_cap}
Cw111   tap16   vss     {wire_cap}
Cw112   tap17   vss     {wire_cap}
Cw113   tap18   vss     {wire_cap}
Cw114   tap19   vss     {wire_cap}
Cw115   tap20   vss     {wire_cap}
Cw116   tap21   vss     {wire_cap}
Cw117   tap22   vss     {wire_cap}
Cw118   tap23   vss     {wire_cap}
Cw119   tap24   vss     {wire_cap}
Cw120   tap25   vss     {wire_cap}
Cw121   tap26   vss     {wire_cap}
Cw122   tap27   vss     {wire_cap}
Cw123   tap28   vss     {wire_cap}
Cw124   tap29   vss     {wire_cap}
Cw125   tap30   vss     {wire_cap}
Cw126   tap31   vss     {wire_cap}
Cw127   tc00    vss     {wire_cap}
Cw128   tc01    vss     {wire_cap}
Cw129   tc02    vss     {wire_cap}
Cw130   tc03    vss     {wire_cap}
Cw131   tc04    vss     {wire_cap}
Cw132   tc05    vss     {wire_cap}
Cw133   tc06    vss     {wire_cap}
Cw134   tc07    vss     {wire_cap}
Cw135   tc08    vss     {wire_cap}
Cw136   tc09    vss     {wire_cap}
Cw137   tc0a    vss     {wire_cap}
Cw138   tc0b    vss     {wire_cap}
Cw139   tc0c    vss     {wire_cap}
Cw140   tc0d    vss     {wire_cap}
Cw141   tc0e    vss     {wire_cap}
Cw142   tc0f    vss     {wire_cap}
Cw143   tc10    vss     {wire_cap}
Cw144   tc11    vss     {wire_cap}
Cw145   tc12    vss     {wire_cap}
Cw146   tc13    vss     {wire_cap}
Cw147   tc14    vss     {wire_cap}
Cw148   tc15    vss     {wire_cap}
Cw149   tc16    vss     {wire_cap}
Cw150   tc17    vss     {wire_cap}
Cw151   tc20    vss     {wire_cap}
Cw152   tc21    vss     {wire_cap}
Cw153   tc22    vss     {wire_cap}
Cw154   tc23    vss     {wire_cap}
Cw155   tc30    vss     {wire_cap}
Cw156   tc31    vss     {wire_cap}
Cw157   toa1    vss     {wire_cap}
Cw158   toa2    vss     {wire_cap}
Cw159   toa3    vss     {wire_cap}
Cw160   toar1   vss     {wire_cap}
Cw161   toar2   vss     {wire_cap}
Cw162   toarr1  vss     {wire_cap}
Cw163   toarl1  vss     {wire_cap}
Cw164   toal1   vss     {wire_cap}
Cw165   toal2   vss     {wire_cap}
Cw166   toalr1  vss     {wire_cap}
Cw167   toall1  vss     {wire_cap}
Cw168   tob1    vss     {wire_cap}
Cw169   tob2    vss     {wire_cap}
Cw170   tobr1   vss     {wire_cap}
Cw171   tobl1   vss     {wire_cap}
Cw172   sref    vss     {wire_cap}
Cw173   enx     vss     {wire_cap}
.ends integral_dac

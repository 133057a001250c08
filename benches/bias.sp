dulna bias: operating point of the cascode mirror, both gain modes
* ============================================================================
* bias.sp                    bias stack headroom and mirror error
* ============================================================================
.include $ROOT/cells/dulna_analog.spice
.include $ROOT/benches/fixture.inc
.param code=7 low=0

* ----------------------------------------------------------------------------
* Port, supply and loads
* ----------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vmix   vmix 0  {vdd}
Vrf    port 0  dc 0 ac 1
Rs     port p1 50
XCC    p1   rfin cap_cmim w=80u l=80u
XREF   iref_src vdd 0                             dulna_iref_source
Vmeas  iref_src iref 0
XDRV   code3 code2 code1 code0 rst trk stb above gl pd vdd 0 dulna_static_drive
+      code={code} low={low}
XDUT   rfin out iref code3 code2 code1 code0 rst trk stb above gl pd vdd 0 dulna_analog
XMIX   out vmix 0                                 dulna_mixer_load

.control
set num_threads=1
op

* M1 current from the choke's series resistance, as no source sits in its path
let id_m1 = v(rfin)/15.33
let i_ref = i(vmeas)
let v_iref = v(iref)
let v_ref_source = v(vdd) - v(iref_src)
let vds_m1 = v(xdut.xin.casc) - v(rfin)
* The effective ratio is 43 (2.15 mA from 50 uA). M1 has 50 of M3's fingers
* to make up for its lower VDS, which the second figure shows.
let mirror_error_pct = (id_m1/(43*i_ref) - 1)*100
let finger_ratio_error_pct = (id_m1/(50*i_ref) - 1)*100
let id_m1_ma = id_m1*1000
let i_ref_ua = i_ref*1e6
echo "v_iref = $&v_iref"
echo "v_ref_source = $&v_ref_source"
echo "vds_m1 = $&vds_m1"
echo "mirror_error_pct = $&mirror_error_pct"
echo "finger_ratio_error_pct = $&finger_ratio_error_pct"
echo "id_m1_ma = $&id_m1_ma"
echo "i_ref_ua = $&i_ref_ua"

* Low gain: the same on-width, so the cascode node should not move
alterparam low = 1
rusage time
reset
op
let vds_m1_low = v(xdut.xin.casc) - v(rfin)
let id_m1_low_ma = v(rfin)/15.33*1000
echo "vds_m1_low = $&vds_m1_low"
echo "id_m1_low_ma = $&id_m1_low_ma"
rusage time
.endc
.end

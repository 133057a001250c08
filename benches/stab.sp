dulna stab: Rollett K and mu from 0.1 to 10 GHz at every code, both gain modes
* ============================================================================
* stab.sp                    two-port stability over the codes
* ============================================================================
.include $ROOT/cells/dulna_analog.spice
.include $ROOT/benches/fixture.inc
.param code=7 low=0

* ----------------------------------------------------------------------------
* Port, supply and loads
* ----------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vmix   vmix 0  {vdd}
* Ports: admittances are measured with each port driven in turn
.param drive1=1 drive2=0
Vp1    p1   0  dc 0   ac {drive1}
Vp2    out  0  dc 0.6 ac {drive2}
XCC    p1   rfin cap_cmim w=80u l=80u
XREF   iref vdd 0                                 dulna_iref_source
XDRV   code3 code2 code1 code0 rst trk stb above gl pd vdd 0 dulna_static_drive
+      code={code} low={low}
XDUT   rfin out iref code3 code2 code1 code0 rst trk stb above gl pd vdd 0 dulna_analog
XMIX   out vmix 0                                 dulna_mixer_load

.control
set num_threads=1
option method=gear reltol=1e-4
let z0 = 50

* Worst over the codes, high gain then low gain
let k_worst = vector(2)
let mu_worst = vector(2)
let m = 0
while m < 2
  let k_worst[m] = 1e9
  let mu_worst[m] = 1e9
  alterparam low = $&m
  let k = 0
  while k < 16
    alterparam code = $&k
    alterparam drive1 = 1
    alterparam drive2 = 0
    rusage time
    reset
    ac dec 50 1e8 1e10
    set port1_plot = $curplot
    let y11 = -i(vp1)
    let y21 = -i(vp2)
    alterparam drive1 = 0
    alterparam drive2 = 1
    rusage time
    reset
    ac dec 50 1e8 1e10
    let y12 = -i(vp1)
    let y22 = -i(vp2)
    let y11 = {$port1_plot}.y11
    let y21 = {$port1_plot}.y21

    * Rollett K from the admittances
    let kf = (2*real(y11)*real(y22) - real(y12*y21))/mag(y12*y21)

    * mu from the S-parameters in 50 ohm
    let b11 = 1 + z0*y11
    let b12 = z0*y12
    let b21 = z0*y21
    let b22 = 1 + z0*y22
    let det = b11*b22 - b12*b21
    let s11 = ((1 - z0*y11)*b22 + z0*y12*b21)/det
    let s12 = (-(1 - z0*y11)*b12 - z0*y12*b11)/det
    let s21 = (-z0*y21*b22 - (1 - z0*y22)*b21)/det
    let s22 = (z0*y21*b12 + (1 - z0*y22)*b11)/det
    let delta = s11*s22 - s12*s21
    let s11c = real(s11) - j(imag(s11))
    let muf = (1 - mag(s11)^2)/(mag(s22 - delta*s11c) + mag(s12*s21))
    let kmin = vecmin(kf)
    let mumin = vecmin(muf)
    if kmin < k_worst[m]
      let k_worst[m] = kmin
    end
    if mumin < mu_worst[m]
      let mu_worst[m] = mumin
    end
    destroy all
    let k = k + 1
  end
  let m = m + 1
end
let k_high = k_worst[0]
let mu_high = mu_worst[0]
let k_low = k_worst[1]
let mu_low = mu_worst[1]
echo "k_min = $&k_high"
echo "mu_min = $&mu_high"
echo "k_min_low = $&k_low"
echo "mu_min_low = $&mu_low"
rusage time
.endc
.end

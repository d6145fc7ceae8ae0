Zarquad noise: double-sideband noise figure estimate from .noise, quads frozen
* The LO core is left out and each quad is held in one switch state by DC levels at its bases,
* behind 200 ohm standing for the limiter's output. ngspice has no periodic noise analysis, so
* the figure is an estimate: frozen-state output noise at the IF over two sidebands of source
* noise carried by (2/pi) times the frozen gain.
.include cells/zq_mixer.spice
* ngspice runs no noise analysis with the KLU solver, so this deck takes the sparse one back.
.options sparse
.param ktr='4*1.380649e-23*(273.15+27)*100'

vvcc vcc 0 dc {vdd}
vvddl vddl 0 dc {vddl}
iibias vcc ibias dc 100u
ribias vcc ibias 1meg

* RF source, 100 ohm differential, AC 1 V across it
vrf rf_sp rf_sn dc 0 ac 1
rrfp rf_sp rfp 50
rrfn rf_sn rfn 50
rrfg rf_sn 0 1g

* frozen LO, 0.4 V differential below the high phase level of VCC - 0.55 V
vlih vcc lih dc 0.55
vlil vcc lil dc 0.95
rlip lih loip 200
rlin lil loin 200
rlqp lih loqp 200
rlqn lil loqn 200

* trim words at 8
vgt3 gtrim3 0 dc {vddl}
vgt0 gtrim0 0 dc 0
vgt1 gtrim1 0 dc 0
vgt2 gtrim2 0 dc 0

* macro without its LO core
xbias vcc 0 ibias vbn vrf vlo vtop vfloor vcasp zq_bias
xrfin rfp rfn vrf bp bn 0 zq_rfin
xgmi bp bn cip cin vbn 0 zq_gm
xgmq bp bn cqp cqn vbn 0 zq_gm
xquadi cip cin loip loin iip iin 0 zq_quad
xquadq cqp cqn loqp loqn iqp iqn 0 zq_quad
xls0 vddl 0 vtop vfloor vcasp gtrim0 gh0 gl0 zq_ls
xls1 vddl 0 vtop vfloor vcasp gtrim1 gh1 gl1 zq_ls
xls2 vddl 0 vtop vfloor vcasp gtrim2 gh2 gl2 zq_ls
xls3 vddl 0 vtop vfloor vcasp gtrim3 gh3 gl3 zq_ls
xlsf vddl 0 vtop vfloor vcasp vddl ghf glf zq_ls
xloadi vcc 0 iip iin gh0 gh1 gh2 gh3 glf zq_ifload
xloadq vcc 0 iqp iqn gl0 gl1 gl2 gl3 ghf zq_ifload
xsfip vcc 0 iip ifip vbn zq_sf
xsfin vcc 0 iin ifin vbn zq_sf
xsfqp vcc 0 iqp ifqp vbn zq_sf
xsfqn vcc 0 iqn ifqn vbn zq_sf
cifip ifip 0 1p
cifin ifin 0 1p
cifqp ifqp 0 1p
cifqn ifqn 0 1p
rifip ifip 0 10k
rifin ifin 0 10k
rifqp ifqp 0 10k
rifqn ifqn 0 10k

* the typical operating point as Newton's start, which every corner needs
.include benches/nodeset_noise.inc

* circuit temperature, for the source noise
btemp kelvin 0 v='temper+273.15'
rtemp kelvin 0 1meg

.control
op
let kelvin = v(kelvin)
ac lin 1 24.2e9 24.2e9
let pin_share = mag(v(rfp) - v(rfn))
let pin_to_base = mag(v(bp) - v(bn)) / pin_share
ac lin 1 200e6 200e6
let frozen_gain = mag(v(ifip) - v(ifin)) / mag(v(bp) - v(bn))
noise v(ifip, ifin) vrf lin 1 200e6 200e6 1
let output = onoise_spectrum
let load_noise = onoise_n.xrfin.xrp.nr1
if load_noise <= 0
  echo "noise: the IF load resistor gives no noise, so the estimate can't be trusted"
  quit 1
end
let conversion = 2/pi*ac2.frozen_gain*ac1.pin_to_base
let source = 2*4*1.380649e-23*op1.kelvin*100*(conversion*ac1.pin_share)^2
let nf_dsb_db = 10*log10(1 + output^2/source)
let cg_frozen_db = 20*log10(conversion)
echo "cg_estimate_db = $&cg_frozen_db"
echo "output_noise_v = $&output"
echo "nf_dsb_db = $&nf_dsb_db"
.endc
.end

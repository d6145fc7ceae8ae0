zq_bias testbench: reference, levels and supply current over VCC
.include benches/blocks/tt.inc
.include cells/zq_bias.spice

vcc vcc 0 {vdd}
vsup vcc vccb 0
* IBIAS from a 100 uA source with 1 Mohm output resistance
iref vcc ibias 100u
rref vcc ibias 1meg

* base current drawn from vrf and vlo
irf vrf 0 4u
ilo vlo 0 4u

xbias vccb 0 ibias vbn vrf vlo vtop vfloor vcasp zq_bias

.control
set noaskquit
foreach supply 3.0 3.3 3.6
  alter vcc dc = $supply
  op
  echo "supply = $supply"
  print v(vbn) v(ibias)
  let icc = i(vsup)*1e3
  let rf_drop = v(vcc)-v(vrf)
  let lo_drop = v(vcc)-v(vlo)
  let top_drop = v(vcc)-v(vtop)
  let floor_drop = v(vcc)-v(vfloor)
  let casp_drop = v(vcc)-v(vcasp)
  echo "vbn = $&v(vbn)"
  echo "vibias = $&v(ibias)"
  echo "icc_ma = $&icc"
  echo "vrf = $&v(vrf)"
  echo "vrf_drop = $&rf_drop"
  echo "vlo = $&v(vlo)"
  echo "vlo_drop = $&lo_drop"
  echo "vtop_drop = $&top_drop"
  echo "vfloor_drop = $&floor_drop"
  echo "vcasp_drop = $&casp_drop"
end
.endc
.end

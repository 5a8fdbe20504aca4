* Peak device voltages of the VCO and ILFD tanks
* Sourced at the end of a bench's control block, after `set core` (the lo_core instance)
* and `set tune` (its vctl net), with the nodes below saved. lo_p, lo_n and vdd are
* the bench's own. Taken after start-up.
.control
let late = time gt 10n
let tune_v = v({$tune})
let vco_p = v({$core}.vco_p)
let vco_n = v({$core}.vco_n)
let lo_pv = v(lo_p)
let lo_nv = v(lo_n)

* The control language has no elementwise max or min, hence the abs() forms.
let tank_high = (vco_p + vco_n + abs(vco_p - vco_n)) / 2
let copy_p = v({$core}.xilfd.cg_p)
let copy_n = v({$core}.xilfd.cg_n)
let copy_high = (copy_p + copy_n + abs(copy_p - copy_n)) / 2
let lo_low = (lo_pv + lo_nv - abs(lo_pv - lo_nv)) / 2
let peak_vco_pair_vgs_v = vecmax(late * (tank_high - v({$core}.xvco.xvco_core.tail)))
let peak_vco_pair_vgd_v = vecmax(late * abs(vco_p - vco_n))
let peak_vco_pair_vgb_v = vecmax(late * tank_high)
let peak_vco_moscap_vgb_v = peak_vco_pair_vgb_v
let peak_vco_varactor_vgw_v = vecmax(late * (tank_high - tune_v))
let peak_ilfd_copy_vgw_v = vecmax(late * (copy_high - tune_v))
let peak_ilfd_moscap_vgw_v = vecmax(late * (v(vdd) - lo_low))
let peak_ilfd_pair_vsg_v = vecmax(late * (v({$core}.xilfd.tail) - lo_low))
let peak_ilfd_pair_vgd_v = vecmax(late * abs(lo_pv - lo_nv))

* BANK SWITCHES
* Every bank unit is alike and has plates of its own, and the drawn cells label
* only bit 0's, so bit 0 stands for the units in its state (on at codes 0 and 8, off
* at 15).
let plate_p = v({$core}.xvco.xvco_core.na0)
let plate_n = v({$core}.xvco.xvco_core.nb0)
let gate = v({$core}.xvco.xvco_core.g0)
let peak_vco_bank_vgd_v = vecmax(late * (abs(plate_p - gate) + abs(plate_n - gate) + abs(abs(plate_p - gate) - abs(plate_n - gate))) / 2)
let peak_vco_bank_vds_v = vecmax(late * abs(plate_p - plate_n))
let plate_p = v({$core}.xilfd.na0)
let plate_n = v({$core}.xilfd.nb0)
let gate = v({$core}.xilfd.g0)
let peak_ilfd_bank_vgd_v = vecmax(late * (abs(plate_p - gate) + abs(plate_n - gate) + abs(abs(plate_p - gate) - abs(plate_n - gate))) / 2)
let peak_ilfd_bank_vds_v = vecmax(late * abs(plate_p - plate_n))

foreach name peak_vco_bank_vgd_v peak_vco_bank_vds_v peak_vco_pair_vgs_v peak_vco_pair_vgd_v peak_vco_pair_vgb_v peak_vco_moscap_vgb_v peak_vco_varactor_vgw_v peak_ilfd_copy_vgw_v peak_ilfd_moscap_vgw_v peak_ilfd_pair_vsg_v peak_ilfd_pair_vgd_v peak_ilfd_bank_vgd_v peak_ilfd_bank_vds_v
  let value = $name
  echo "$name = $&value"
end
.endc

eisfir ladder caps probe: capacitance of a series dummy and a leg switch at the operating point
.param vcm = 0.6

vdda vdda 0 {vdd}
vin in 0 {vcm}
vvg vg 0 {vcm}
vdump dump 0 {vcm}
xladder in vg dump 0 0 0 0 0 0 0 0 vdda 0 eisfir_ladder

.control
op
let dummy_n_cgs_ff = @n.xladder.xdum3n.nsg13_lv_nmos[cgs] * 1e15
let dummy_n_cgd_ff = @n.xladder.xdum3n.nsg13_lv_nmos[cgd] * 1e15
let dummy_n_cjs_ff = @n.xladder.xdum3n.nsg13_lv_nmos[cjs] * 1e15
let dummy_p_cgs_ff = @n.xladder.xdum3p.nsg13_lv_pmos[cgs] * 1e15
let dummy_p_cgd_ff = @n.xladder.xdum3p.nsg13_lv_pmos[cgd] * 1e15
let dummy_p_cjs_ff = @n.xladder.xdum3p.nsg13_lv_pmos[cjs] * 1e15
let dummy_side_ff = dummy_n_cgs_ff + dummy_n_cjs_ff + dummy_p_cgs_ff + dummy_p_cjs_ff
let switch_off_cgg_ff = @n.xladder.xsg3n.nsg13_lv_nmos[cgg] * 1e15
print dummy_n_cgs_ff dummy_n_cgd_ff dummy_n_cjs_ff dummy_p_cgs_ff dummy_p_cgd_ff dummy_p_cjs_ff dummy_side_ff switch_off_cgg_ff
.endc
.end

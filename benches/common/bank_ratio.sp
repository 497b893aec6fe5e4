* Cu/Cf of the bank at this corner from the kit's MIM law, C = Ca (W + dw)(L + dw),
* with the unit and feedback sides of cds_bank.
.param unit_side = 16
.param feedback_side = 15.78
.param side_shift = {sw_cap_mim_dw * 1e6}
.param cu_over_cf = {(unit_side + side_shift) * (unit_side + side_shift)
+ / ((feedback_side + side_shift) * (feedback_side + side_shift))}

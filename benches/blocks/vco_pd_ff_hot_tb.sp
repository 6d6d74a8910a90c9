SAKLO power-down, supply current by block and bias recovery, ff_hot: ff, 1.98 V, 105 C, res and cap low

* CORNER
* the kit's ff section with the low resistor and capacitor corner, as the locked corner has it
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ff.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.param vdd=1.98
.temp 105

* CELLS
* The drawn blocks as their schematics
.include $ROOT/cells/vco_core.spice
.include $ROOT/cells/vco_bank.spice
.include $ROOT/cells/vco_varactor.spice
.include $ROOT/cells/vco_tail.spice
.include $ROOT/cells/vco_footer.spice
.include $ROOT/cells/vco_cmhold.spice
.include $ROOT/cells/vco_varbias.spice
.include $ROOT/cells/vco_buffer.spice
.include $ROOT/cells/vco_pd.spice
.include $ROOT/cells/vco_qdiv.spice
.include $ROOT/cells/vco_clkin.spice
.include $ROOT/cells/vco_prescaler.spice
.include $ROOT/cells/vco_divheader.spice
.include $ROOT/cells/vco_osc.spice
.include $ROOT/cells/saklo_vco.spice
.include $ROOT/benches/coil.spice
.include $ROOT/benches/divider_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/fdiv_load.spice

.include $ROOT/benches/blocks/vco_pd_body.spice
.end

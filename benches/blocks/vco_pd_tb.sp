SAKLO power-down, supply current by block and bias recovery, tt, 1.8 V, 27 C

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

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

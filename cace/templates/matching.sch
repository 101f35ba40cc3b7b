v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {matching bench at one set of CACE conditions} 0 -80 0 0 0.3 0.3 {}
T {the kit's files of signoff's corner, each file its own condition; the resistor and capacitor file of the nominal corner is called typical} 0 -40 0 0 0.2 0.2 {}
C {code_shown.sym} 0 0 0 0 {name=models only_toplevel=false value=".param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/parameters_fet_CACE\{process\}.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/parameters_res_CACE\{res\}.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/parameters_cap_CACE\{cap\}.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/models_global.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/models_fet.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/models_bjt.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/models_diodes.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/models_resistors.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/models_capacitors.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/corners/CACE\{process\}.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/corners/CACE\{process\}/specialized_cells.spice"}
C {code_shown.sym} 0 340 0 0 {name=rescap only_toplevel=false value="tcleval(.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/rescap/res_[regsub nom CACE\{res\} typical]__cap_[regsub nom CACE\{cap\} typical].spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/rescap/res_[regsub nom CACE\{res\} typical]__cap_[regsub nom CACE\{cap\} typical]__lin.spice)"}
C {code_shown.sym} 0 420 0 0 {name=conditions only_toplevel=false value=".option seed=1
.include CACE\{root\}/signoff/options.spice
.temp CACE\{temp\}
.param vdd=CACE\{vdd\}"}
T {cells from build/spice or from signoff's extraction in build/extracted, then the bench body} 0 520 0 0 0.2 0.2 {}
C {code_shown.sym} 0 560 0 0 {name=bench only_toplevel=false value="tcleval(.include CACE\{DUT_path\}
.include CACE\{root\}/build/[regsub schematic CACE\{netlist\} spice]/mr_n5v_w5_l5_nf2_r3to4_cc.spice
.include CACE\{root\}/build/[regsub schematic CACE\{netlist\} spice]/cp_n5v_w8_l2_nf2_abba.spice
.include CACE\{root\}/build/benches/tb_matching.spice)"}
C {code_shown.sym} 0 720 0 0 {name=data only_toplevel=false value=".control
echo \\"$&ratio_error_pct $&pair_offset_mv\\" > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}

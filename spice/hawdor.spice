* hawdor: dual-output regulating voltage-doubler rectifier macro
* leaf cells come from build/xschem (xschem) and build/selector (yosys); wire loads are estimates

.subckt hawdor AC CT VO1 VO2 VDDA VDRV VDDL VSS VREF CLK
+ TRIM_P_ON3 TRIM_P_ON2 TRIM_P_ON1 TRIM_P_ON0 TRIM_P_OFF3 TRIM_P_OFF2 TRIM_P_OFF1 TRIM_P_OFF0
+ TRIM_N_ON3 TRIM_N_ON2 TRIM_N_ON1 TRIM_N_ON0 TRIM_N_OFF3 TRIM_N_OFF2 TRIM_N_OFF1 TRIM_N_OFF0
+ TRIM_FULL14 TRIM_FULL13 TRIM_FULL12 TRIM_FULL11 TRIM_FULL10 TRIM_FULL24 TRIM_FULL23 TRIM_FULL22 TRIM_FULL21 TRIM_FULL20

* power stage and active diodes
xpower AC CT VO1 VO2 VSS VDRV ndrvb pdrv fdrvb gn gp gf gscm rstn_h power_stage
xpump AC rstn_h VDRV VSS gscm ovp scm_pump
xad_n AC VSS VDDA VDRV vlp vln vbn vbp en_n_h fon full1 fast_h
+ TRIM_N_ON3 TRIM_N_ON2 TRIM_N_ON1 TRIM_N_ON0 TRIM_N_OFF3 TRIM_N_OFF2 TRIM_N_OFF1 TRIM_N_OFF0 ndrvb on_n ad_n
xad_p AC VO2 VSS VDDA VDRV vlp vln vbn vbp en_p_h fon full2 fast_h
+ TRIM_P_ON3 TRIM_P_ON2 TRIM_P_ON1 TRIM_P_ON0 TRIM_P_OFF3 TRIM_P_OFF2 TRIM_P_OFF1 TRIM_P_OFF0 pdrv on_p ad_p
xfw fw_h ovp trn trp rstn_h gn gp gf VDRV VSS fdrvb fon gscm fw_driver

* bias, references and sensing
xbias VDDA VSS VO1 vbn vbp rstn_h ovp VREF bias_por
xladder VDDA VSS VREF vbn vbp vlp vln ladder_bias
xcomp1 VO1 VREF VDDA VSS vbn vbp TRIM_FULL14 TRIM_FULL13 TRIM_FULL12 TRIM_FULL11 TRIM_FULL10 full1 out_comp
xdivider VO2 VSS div2 vo2_divider
xcomp2 div2 VREF VDDA VSS vbn vbp TRIM_FULL24 TRIM_FULL23 TRIM_FULL22 TRIM_FULL21 TRIM_FULL20 full2 out_comp
xguard AC VO2 VSS VDDA vbn vbp trn trp guard

* level shifters into and out of the selector; the shifted outputs are held low until reset release
xdown_full1 full1 full1_l VDDL VSS shift_down
xdown_full2 full2 full2_l VDDL VSS shift_down
xdown_rst rstn_h rst_l VDDL VSS shift_down
xselector CLK rst_l full1_l full2_l en_n en_p fw fast VDDL VSS selector
xup_en_n en_n en_n_h rstn_h VDDL VDDA VSS shift_up
xup_en_p en_p en_p_h rstn_h VDDL VDDA VSS shift_up
xup_fw fw fw_h rstn_h VDDL VDDA VSS shift_up
xup_fast fast fast_h rstn_h VDDL VDDA VSS shift_up

* estimated wire loads: 20 fF a signal route, 50 fF a bias line, 2 pF for each gate-drive strap
cw1 full1 VSS 20f
cw2 full2 VSS 20f
cw5 trn VSS 20f
cw6 trp VSS 20f
cw7 rstn_h VSS 20f
cw8 ovp VSS 20f
cw9 en_n_h VSS 20f
cw10 en_p_h VSS 20f
cw11 fw_h VSS 20f
cw12 fast_h VSS 20f
cw13 fon VSS 20f
cw14 on_n VSS 20f
cw15 on_p VSS 20f
cw16 ndrvb VSS 50f
cw17 pdrv VSS 50f
cw18 fdrvb VSS 50f
cw19 vbn VSS 50f
cw20 vbp VSS 50f
cw21 vlp VSS 50f
cw22 vln VSS 50f
cw23 div2 VSS 20f
cw24 gn VSS 0.5p
cw25 gp VSS 0.5p
cw26 gf VSS 0.5p
cw27 gscm VSS 0.5p
.ends hawdor

* orrbq_core: shared branch with the SSF and FVF biquads

.subckt orrbq_core VDDA VSSA VIN VOUT VCM VT IREP IAMP ISU ISR ISV
xbranch VDDA VSSA VT VT X_F VM X_S O_S VCM IREP IAMP ISU ISR ISV orrbq_branch
xssf VIN X_S O_S VSSA orrbq_ssf
xfvf VT O_S VOUT X_F VSSA orrbq_fvf

* estimated wire load between the cells
cw_xf X_F VSSA 10f
cw_vm VM VSSA 10f
cw_xs X_S VSSA 10f
cw_os O_S VSSA 10f
.ends orrbq_core

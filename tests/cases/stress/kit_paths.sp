kit files named by absolute path and by the kit's model folder
.lib {models}/cornerMOShv.lib mos_tt
.include {models}/sg13g2_bondpad.lib
.lib 'cornerRES.lib' res_typ
xm1 d g s b sg13_hv_nmos w=1u l=0.45u
.end

* Ramp generator of the macro: thresholds, reference current, biases, core and comparators
.subckt nr_ramp VDD VSS PD FSEL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRI S R SWP_G SWPD_G
+ SWN_G SWND_G VH VM_R

* THRESHOLDS
xladder VDD VSS PD FSEL VH_R VM_R VL_R nr_ladder
* FO and FB of each follower close its unity-gain loop here.
xfoln VDD VSS PD VH_R VH IB_FOLN FOH FOH nr_fol_n
xfolp VDD VSS PD VL_R VL IB_FOLP FOL FOL nr_fol_p
xfolm VDD VSS PD VM_R VMID IB_FOLMID FOM FOM nr_fol_mid

* REFERENCE CURRENT
xota VDD VSS PD NODE VM_R VGP nr_ota
xr5 VDD VSS PD NODE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 nr_r5
xbias VDD VSS PD VGP VCP VCN IB_FOLN IB_FOLP IB_FOLMID IB_CMPN IB_CMPP nr_bias

* RAMP AND COMPARATORS
xcore VDD VSS PD FSEL VGP VCP VCN NODE SWP_G SWPD_G SWN_G SWND_G VMID TRI nr_core
xcmpn VDD VSS PD TRI VH R IB_CMPN nr_cmp_n
xcmpp VDD VSS PD VL TRI S IB_CMPP nr_cmp_p

* WIRE ESTIMATE
* Routing between blocks, about 0.1 fF/um of metal 2 at the distances of the floorplan.
cw_vgp VGP VSS 30f
cw_vcp VCP VSS 15f
cw_vcn VCN VSS 15f
cw_node NODE VSS 10f
cw_vh VH VSS 10f
cw_vl VL VSS 10f
cw_vmid VMID VSS 15f
cw_tri TRI VSS 20f
cw_ibfn IB_FOLN VSS 10f
cw_ibfp IB_FOLP VSS 10f
cw_ibfm IB_FOLMID VSS 10f
cw_ibcn IB_CMPN VSS 10f
cw_ibcp IB_CMPP VSS 10f
.ends nr_ramp

* slicer
* ==============================================================================
* slicer.spice    Top level of the data slicer
* ==============================================================================

.subckt slicer VDD VSS X Y IREF OUT

* Blocks
xbias   VDD VSS IREF VBN VBP VCN VCP VFN VFP          bias
xcore   VDD VSS X YS VBN VBP VCN VCP FN FP MN MP Z    conveyor_core
xservo  VDD VSS X Y YS VBN VBP                        servo
xfold   VDD VSS VBN VBP VFN VFP FN FP MN MP           fold
xzgain  VDD VSS Z ZB                                  z_gain
xbuffer VDD VSS ZB OUT                                out_buffer

* Estimated wire loads between blocks
* The bias lines run the length of the core and the fold, so they get the
* larger estimate. Z and ZB are kept short to hold the decision delay.
cwire_x    X    VSS  5f
cwire_y    Y    VSS  5f
cwire_ys   YS   VSS  5f
cwire_iref IREF VSS  5f
cwire_vbn  VBN  VSS 10f
cwire_vbp  VBP  VSS 10f
cwire_vcn  VCN  VSS 10f
cwire_vcp  VCP  VSS 10f
cwire_vfn  VFN  VSS 10f
cwire_vfp  VFP  VSS 10f
cwire_fn   FN   VSS  5f
cwire_fp   FP   VSS  5f
cwire_mn   MN   VSS  5f
cwire_mp   MP   VSS  5f
cwire_z    Z    VSS  3f
cwire_zb   ZB   VSS  2f
cwire_out  OUT  VSS  5f

.ends slicer

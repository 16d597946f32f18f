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
* Lengths come from the floorplan of the drawn blocks (Floorplan, section 2),
* at 0.171 fF/um. Every block is drawn, so no load stands inside one.
cwire_x    X    VSS 20.2f
cwire_ys   YS   VSS 16.6f
cwire_vbn  VBN  VSS 51.4f
cwire_vbp  VBP  VSS 44.5f
cwire_vcn  VCN  VSS 48.0f
cwire_vcp  VCP  VSS 31.6f
cwire_vfn  VFN  VSS  9.1f
cwire_vfp  VFP  VSS  3.8f
cwire_fn   FN   VSS  9.3f
cwire_fp   FP   VSS  1.9f
cwire_mn   MN   VSS 12.4f
cwire_mp   MP   VSS  6.2f
cwire_z    Z    VSS  1.9f
cwire_zb   ZB   VSS  1.9f

.ends slicer

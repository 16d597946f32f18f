* Fitted card at tt, written for the tests
.model slicer_model slicer_model r_x=117 l_x=9.7e-6 r_p=1.8e3 i_os=-40e-9
+ gain_z=0.977 c_z=60e-15 v_hi=0.92 v_lo=0.85 v_soft=10e-3 v_th=0.887

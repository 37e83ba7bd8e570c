* lane front ends held at 0.6 V
vlane0 out0 0 0.6
vlane1 out1 0 0.6
vlane2 out2 0 0.6
vlane3 out3 0 0.6
vlane4 out4 0 0.6
vlane5 out5 0 0.6
vlane6 out6 0 0.6
vlane7 out7 0 0.6

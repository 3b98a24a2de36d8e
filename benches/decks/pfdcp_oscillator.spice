* VCO core with its coil, buffers and loads, as the pump bench loads vctrl with it. Its bias comes
* from the bench's bias cell, and the bench checks the tail copy against ilfd_core before it runs.
xvco vdd 0 en vctrl band0 band1 band2 iref_vco tankp tankn vco_core
xcoil tankp tankn coil_vco
xvco_buf vdd 0 tankp tankn iref_vco_buf inj vco_buf
xinjection_load 0 inj 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=48 ad=8.7 as=9.062 pd=73.92 ps=77 $ as xtail in ilfd_core
cw_inj inj 0 10f
xcml vdd 0 tankp tankn iref_cml outp outn cml_buf
xoutput_load_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 100 fF, the serializer's clock load
xoutput_load_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

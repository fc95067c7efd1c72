PEMCA model parameters

* supply, enable and references, clock held in phase 1
Vsup vdd 0 {vdd}
Ren vdd en 10k
Ibias vdd ibias 1u
Vcm vcm 0 0.7
Rclk vdd clk 1k
Xclk vdd 0 en clk p1 p1b p2 p2b pemca_clkgen
Xbias vdd 0 en ibias vcm vbp vbpc vbnc vbn vpr pemca_bias

* A: input network and input quad, CP and CN driven
Vina ina 0 0.7
Vinb inb 0 0.7
Xchin_a vdd 0 p1 p1b p2 p2b ina inb cpa cna pemca_chop
Xcnet_a vdd 0 vcm vpr cpa cna gpa gna opa ona pemca_cnet
Vcpa cpa 0 dc 0.7 ac 0.5
Vcna cna 0 dc 0.7 ac 0.5 180
Vgpa gpa 0 0.7
Vgna gna 0 0.7
Vopa opa 0 0.7
Vona ona 0 0.7

* B: feedback network, ON and OP driven
Xcnet_b vdd 0 vcm vpr cpb cnb gpb gnb opb onb pemca_cnet
Vcpb cpb 0 0.7
Vcnb cnb 0 0.7
Vgpb gpb 0 0.7
Vgnb gnb 0 0.7
Vonb onb 0 dc 0.7 ac 0.5
Vopb opb 0 dc 0.7 ac 0.5 180

* C: OTA input node with the OTA, GP and GN driven, outputs held
Xcnet_c vdd 0 vcm vpr cpc cnc gpc gnc opc onc pemca_cnet
Xota_c vdd 0 vcm vbp vbpc vbnc vbn gpc gnc opc onc opc onc pemca_ota
Vcpc cpc 0 0.7
Vcnc cnc 0 0.7
Vgpc gpc 0 dc 0.7 ac 0.5
Vgnc gnc 0 dc 0.7 ac 0.5 180
Vopc opc 0 0.7
Vonc onc 0 0.7

* D: input quad in phase 1, A side driven, B side held
Vda da 0 dc 0.7 ac 0.5
Vdb db 0 dc 0.7 ac 0.5 180
Xchin_d vdd 0 p1 p1b p2 p2b da db dcp dcn pemca_chop
Vdcp dcp 0 0.7
Vdcn dcn 0 0.7

* E: OTA with its feedback network and output quad as load, inputs driven
* The low-pass filter is left off because its input follows the demodulated output, so it
* draws almost nothing in the chopped channel.
Viep iep 0 dc 0.7 ac 0.5
Vien ien 0 dc 0.7 ac 0.5 180
Xota_e vdd 0 vcm vbp vbpc vbnc vbn iep ien ope one ope one pemca_ota
Xcnet_e vdd 0 vcm vpr cpe cne gpe gne ope one pemca_cnet
Vcpe cpe 0 0.7
Vcne cne 0 0.7
Vgpe gpe 0 0.7
Vgne gne 0 0.7
Xchout_e vdd 0 p1 p1b p2 p2b ope one dpe dne pemca_chop

* F: low-pass filter, input pair driven
Xlpf_f 0 fip fin fop fon pemca_lpf
Vfip fip 0 dc 0.7 ac 0.5
Vfin fin 0 dc 0.7 ac 0.5 180
Vfop fop 0 0.7
Vfon fon 0 0.7

* G: low-pass filter, output pair driven
Xlpf_g 0 gip gin gop gon pemca_lpf
Vgip gip 0 0.7
Vgin gin 0 0.7
Vgop gop 0 dc 0.7 ac 0.5
Vgon gon 0 dc 0.7 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames

* one point at each frequency that a parameter is read at, with the chopper's odd harmonics
foreach freq 1m 1 100 5k 15k 25k 35k 45k 55k 65k 75k 100k
  ac lin 1 $freq $freq
  let f_hz = real(frequency)
  let cpa_re = real(i(vcpa))
  let cpa_im = imag(i(vcpa))
  let gpa_re = real(i(vgpa))
  let gpa_im = imag(i(vgpa))
  let gpb_re = real(i(vgpb))
  let gpb_im = imag(i(vgpb))
  let gpc_re = real(i(vgpc))
  let gpc_im = imag(i(vgpc))
  let dcp_re = real(i(vdcp))
  let dcp_im = imag(i(vdcp))
  let ote_re = real(v(ope) - v(one))
  let ote_im = imag(v(ope) - v(one))
  let fip_re = real(i(vfip))
  let fip_im = imag(i(vfip))
  let fop_re = real(i(vfop))
  let fop_im = imag(i(vfop))
  let gop_re = real(i(vgop))
  let gop_im = imag(i(vgop))
  wrdata model_ac_$freq f_hz cpa_re cpa_im gpa_re gpa_im gpb_re gpb_im gpc_re gpc_im dcp_re dcp_im ote_re ote_im fip_re fip_im fop_re fop_im gop_re gop_im
end
.endc

.end

PEMCA model parameters

* supply, enable and references, clock held in phase 1
Vsup vdd 0 {vdd}
Ren vdd en 10k
Ibias vdd ibias 1u
Vcm vcm 0 0.7
Rclk vdd clk 1k
Xclk vdd 0 en clk p1 p1b p2 p2b pemca_clkgen
Xbias vdd 0 en ibias vcm vbp vbpc vbnc vbn vpr pemca_bias

* servo far plates of every array copy, held at VCM as the DAC holds them at code zero
Vhold vhold 0 0.7
Rdp4a dp4a vhold 1
Rdp3a dp3a vhold 1
Rdp2a dp2a vhold 1
Rdp1a dp1a vhold 1
Rdp0a dp0a vhold 1
Rdn4a dn4a vhold 1
Rdn3a dn3a vhold 1
Rdn2a dn2a vhold 1
Rdn1a dn1a vhold 1
Rdn0a dn0a vhold 1
Rfpa fpa vhold 1
Rfna fna vhold 1
Rdp4b dp4b vhold 1
Rdp3b dp3b vhold 1
Rdp2b dp2b vhold 1
Rdp1b dp1b vhold 1
Rdp0b dp0b vhold 1
Rdn4b dn4b vhold 1
Rdn3b dn3b vhold 1
Rdn2b dn2b vhold 1
Rdn1b dn1b vhold 1
Rdn0b dn0b vhold 1
Rfpb fpb vhold 1
Rfnb fnb vhold 1
Rdp4c dp4c vhold 1
Rdp3c dp3c vhold 1
Rdp2c dp2c vhold 1
Rdp1c dp1c vhold 1
Rdp0c dp0c vhold 1
Rdn4c dn4c vhold 1
Rdn3c dn3c vhold 1
Rdn2c dn2c vhold 1
Rdn1c dn1c vhold 1
Rdn0c dn0c vhold 1
Rfpc fpc vhold 1
Rfnc fnc vhold 1
Rdp4e dp4e vhold 1
Rdp3e dp3e vhold 1
Rdp2e dp2e vhold 1
Rdp1e dp1e vhold 1
Rdp0e dp0e vhold 1
Rdn4e dn4e vhold 1
Rdn3e dn3e vhold 1
Rdn2e dn2e vhold 1
Rdn1e dn1e vhold 1
Rdn0e dn0e vhold 1
Rfpe fpe vhold 1
Rfne fne vhold 1

* A: input network and input quad, CP and CN driven
Vina ina 0 0.7
Vinb inb 0 0.7
Xchin_a vdd 0 p1 p1b p2 p2b ina inb cpa cna pemca_chop
Xcnet_a vdd 0 vcm vpr cpa cna gpa gna opa ona dp4a dp3a dp2a dp1a dp0a dn4a dn3a dn2a dn1a dn0a fpa fna 0 vdd pemca_cnet
Vcpa cpa 0 dc 0.7 ac 0.5
Vcna cna 0 dc 0.7 ac 0.5 180
Vgpa gpa 0 0.7
Vgna gna 0 0.7
Vopa opa 0 0.7
Vona ona 0 0.7

* B: feedback network, ON and OP driven
Xcnet_b vdd 0 vcm vpr cpb cnb gpb gnb opb onb dp4b dp3b dp2b dp1b dp0b dn4b dn3b dn2b dn1b dn0b fpb fnb 0 vdd pemca_cnet
Vcpb cpb 0 0.7
Vcnb cnb 0 0.7
Vgpb gpb 0 0.7
Vgnb gnb 0 0.7
Vonb onb 0 dc 0.7 ac 0.5
Vopb opb 0 dc 0.7 ac 0.5 180

* C: OTA input node with the OTA, GP and GN driven, outputs held
Xcnet_c vdd 0 vcm vpr cpc cnc gpc gnc opc onc dp4c dp3c dp2c dp1c dp0c dn4c dn3c dn2c dn1c dn0c fpc fnc 0 vdd pemca_cnet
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
Xcnet_e vdd 0 vcm vpr cpe cne gpe gne ope one dp4e dp3e dp2e dp1e dp0e dn4e dn3e dn2e dn1e dn0e fpe fne 0 vdd pemca_cnet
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

* H: every DAC unit driven, GP and GN held
Xcnet_h vdd 0 vcm vpr cph cnh gph gnh oph onh dach dach dach dach dach dacnh dacnh dacnh dacnh dacnh fph fnh 0 vdd pemca_cnet
Vdach dach 0 dc 0.7 ac 0.5
Vdacnh dacnh 0 dc 0.7 ac 0.5 180
Vcph cph 0 0.7
Vcnh cnh 0 0.7
Vgph gph 0 0.7
Vgnh gnh 0 0.7
Voph oph 0 0.7
Vonh onh 0 0.7
Vfph fph 0 0.7
Vfnh fnh 0 0.7

* I: fine units driven, GP and GN held
Xcnet_i vdd 0 vcm vpr cpi cni gpi gni opi oni dpi dpi dpi dpi dpi dpi dpi dpi dpi dpi fpi fni 0 vdd pemca_cnet
Vfpi fpi 0 dc 0.7 ac 0.5
Vfni fni 0 dc 0.7 ac 0.5 180
Vdpi dpi 0 0.7
Vcpi cpi 0 0.7
Vcni cni 0 0.7
Vgpi gpi 0 0.7
Vgni gni 0 0.7
Vopi opi 0 0.7
Voni oni 0 0.7

* S: fine-loop integrator, OUTP and OUTN driven, held by a 1 Tohm bench resistor across each C_int
Xdsl_s vdd 0 vcm vbn 0 osp osn ssp ssn pemca_dsl
Vosp osp 0 dc 0.7 ac 0.5
Vosn osn 0 dc 0.7 ac 0.5 180
Rholdsp ssp xdsl_s.vgp 1T
Rholdsn ssn xdsl_s.vgn 1T

* T: the same with FAST high, held by 1 Gohm because R_int is about 700 times lower
Xdsl_t vdd 0 vcm vbn vdd otp otn stp stn pemca_dsl
Votp otp 0 dc 0.7 ac 0.5
Votn otn 0 dc 0.7 ac 0.5 180
Rholdtp stp xdsl_t.vgp 1G
Rholdtn stn xdsl_t.vgn 1G

.control
set wr_singlescale
set wr_vecnames

* integrator's operating point, for its residual offset
op
let svd_op = v(ssp) - v(ssn)
let svx_op = v(xdsl_s.vgp) - v(xdsl_s.vgn)
wrdata model_servo_op svd_op svx_op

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
  let gph_re = real(i(vgph))
  let gph_im = imag(i(vgph))
  let gpi_re = real(i(vgpi))
  let gpi_im = imag(i(vgpi))
  let osp_re = real(i(vosp))
  let osp_im = imag(i(vosp))
  let svd_re = real(v(ssp) - v(ssn))
  let svd_im = imag(v(ssp) - v(ssn))
  let svx_re = real(v(xdsl_s.vgp) - v(xdsl_s.vgn))
  let svx_im = imag(v(xdsl_s.vgp) - v(xdsl_s.vgn))
  let otp_re = real(i(votp))
  let otp_im = imag(i(votp))
  wrdata model_ac_$freq f_hz cpa_re cpa_im gpa_re gpa_im gpb_re gpb_im gpc_re gpc_im dcp_re dcp_im ote_re ote_im fip_re fip_im fop_re fop_im gop_re gop_im gph_re gph_im gpi_re gpi_im osp_re osp_im svd_re svd_im svx_re svx_im otp_re otp_im
end
.endc

.end

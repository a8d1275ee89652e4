* written by benches/probes/offset_false_state.py from the offset bench at tt and -40 C, sample 80, on the design of commit 0a1260b
* The cells of bench offset
* vga
.subckt vga_bias VDD VSS VREF PBIAS NBIAS VTAP VMID
xrlad0 ladder1 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrlad1 ladder2 ladder1 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrlad2 ladder3 ladder2 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrlad3 VTAP ladder3 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrlad4 ladder5 VTAP VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrlad5 ladder6 ladder5 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrlad6 ladder7 ladder6 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrlad7 VMID ladder7 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrlad8 ladder9 VMID VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrlad9 ladder10 ladder9 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrlad10 ladder11 ladder10 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrlad11 ladder12 ladder11 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrlad12 ladder13 ladder12 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrlad13 ladder14 ladder13 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrlad14 ladder15 ladder14 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrlad15 VREF ladder15 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrb0 rb VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrb1 rb VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xpa1 aload VTAP atail VDD sky130_fd_pr__pfet_01v8 w='8' l='1' nf='2' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xpa2 aout rb atail VDD sky130_fd_pr__pfet_01v8 w='8' l='1' nf='2' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xna1 aload aload VSS VSS sky130_fd_pr__nfet_01v8 w='2' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xna2 aout aload VSS VSS sky130_fd_pr__nfet_01v8 w='2' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xpat atail PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w='32' l='2' nf='2' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmb PBIAS aout rb VSS sky130_fd_pr__nfet_01v8 w='16' l='0.5' nf='4' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xpbd PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w='160' l='2' nf='10' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xpbn NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w='160' l='2' nf='10' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xnbd NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w='80' l='8' nf='10' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xps1 startup VSS VDD VDD sky130_fd_pr__pfet_01v8 w='0.42' l='8' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xps2 startup NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w='4' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xps3 PBIAS startup VSS VSS sky130_fd_pr__nfet_01v8 w='1' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
.ends vga_bias

.subckt vga_controller VDD VSS VCTRL VMID PBIAS ITAIL1 ITAIL2 ITAIL3 ILOAD1 ILOAD2 ILOAD3
xpt1 s1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w='192' l='2' nf='12' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xpt2 s2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w='192' l='2' nf='12' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xrc0x0 s1 s2 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrc1x0 s1 s2 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrc2x0 s1 s2 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrc3x0 s1 s2 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xrc4x0 s1 s2 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
xpc1 d1 VMID s1 s1 sky130_fd_pr__pfet_01v8 w='320' l='0.15' nf='80' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xpc2 d2 VCTRL s2 s2 sky130_fd_pr__pfet_01v8 w='320' l='0.15' nf='80' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xnd1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w='384' l='1' nf='12' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xnd2 d2 d2 VSS VSS sky130_fd_pr__nfet_01v8 w='384' l='1' nf='12' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xpi1 ITAIL1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w='432' l='2' nf='27' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xni1 ITAIL1 d2 VSS VSS sky130_fd_pr__nfet_01v8 w='384' l='1' nf='12' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xpl1 ILOAD1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w='432' l='2' nf='27' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xnl1 ILOAD1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w='384' l='1' nf='12' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xpi2 ITAIL2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w='432' l='2' nf='27' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xni2 ITAIL2 d2 VSS VSS sky130_fd_pr__nfet_01v8 w='384' l='1' nf='12' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xpl2 ILOAD2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w='432' l='2' nf='27' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xnl2 ILOAD2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w='384' l='1' nf='12' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xpi3 ITAIL3 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w='432' l='2' nf='27' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xni3 ITAIL3 d2 VSS VSS sky130_fd_pr__nfet_01v8 w='384' l='1' nf='12' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xpl3 ILOAD3 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w='432' l='2' nf='27' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xnl3 ILOAD3 d1 VSS VSS sky130_fd_pr__nfet_01v8 w='384' l='1' nf='12' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
.ends vga_controller

.subckt gain_cell VDD VSS INP INN OUTP OUTN ITAIL ILOAD IBP IBN VCM
xm1_0 OUTN INP tail VSS sky130_fd_pr__nfet_01v8 w='4' l='0.3' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xm2_0 OUTP INN tail VSS sky130_fd_pr__nfet_01v8 w='4' l='0.3' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xm1_1 OUTN INP tail VSS sky130_fd_pr__nfet_01v8 w='4' l='0.3' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xm2_1 OUTP INN tail VSS sky130_fd_pr__nfet_01v8 w='4' l='0.3' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xm3 OUTN OUTN ltail VSS sky130_fd_pr__nfet_01v8 w='16' l='0.3' nf='4' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xm4 OUTP OUTP ltail VSS sky130_fd_pr__nfet_01v8 w='16' l='0.3' nf='4' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmdi ITAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w='30' l='1' nf='6' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmti tail ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w='60' l='1' nf='12' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmdl ILOAD ILOAD VSS VSS sky130_fd_pr__nfet_01v8 w='30' l='1' nf='6' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmtl ltail ILOAD VSS VSS sky130_fd_pr__nfet_01v8 w='60' l='1' nf='12' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmpd IBP IBP VDD VDD sky130_fd_pr__pfet_01v8 w='32' l='2' nf='2' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmpn OUTN IBP VDD VDD sky130_fd_pr__pfet_01v8 w='128' l='2' nf='8' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmpp OUTP IBP VDD VDD sky130_fd_pr__pfet_01v8 w='128' l='2' nf='8' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xrl1 OUTP cms VSS sky130_fd_pr__res_xhigh_po_0p69 l='40' mult='1' m='1'
xrl2 OUTN cms VSS sky130_fd_pr__res_xhigh_po_0p69 l='40' mult='1' m='1'
xmbn IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w='30' l='1' nf='6' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmct ctail IBN VSS VSS sky130_fd_pr__nfet_01v8 w='30' l='1' nf='6' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmc1 cd1 cms ctail VSS sky130_fd_pr__nfet_01v8 w='8' l='0.3' nf='2' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmc2 cd2 VCM ctail VSS sky130_fd_pr__nfet_01v8 w='8' l='0.3' nf='2' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmpc1 cd1 cd1 VDD VDD sky130_fd_pr__pfet_01v8 w='4' l='0.3' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmpc3 cd2 cd2 VDD VDD sky130_fd_pr__pfet_01v8 w='4' l='0.3' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmpc2 trimg cd1 VDD VDD sky130_fd_pr__pfet_01v8 w='4' l='0.3' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmnd trimg trimg VSS VSS sky130_fd_pr__nfet_01v8 w='1.5' l='0.5' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmtr1 OUTN trimg VSS VSS sky130_fd_pr__nfet_01v8 w='3' l='0.5' nf='2' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmtr2 OUTP trimg VSS VSS sky130_fd_pr__nfet_01v8 w='3' l='0.5' nf='2' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
.ends gain_cell

.subckt vga_offset_loop VDD VSS OUTP OUTN INJP INJN VCM NBIAS
xrip OUTP ainn VSS sky130_fd_pr__res_xhigh_po_0p69 l='31.7' mult='1' m='1'
xrin OUTN ainp VSS sky130_fd_pr__res_xhigh_po_0p69 l='31.7' mult='1' m='1'
xcip0 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin0 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip1 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin1 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip2 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin2 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip3 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin3 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip4 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin4 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip5 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin5 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip6 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin6 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip7 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin7 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip8 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin8 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip9 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin9 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip10 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin10 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip11 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin11 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip12 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin12 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip13 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin13 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip14 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin14 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip15 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin15 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip16 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin16 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip17 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin17 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip18 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin18 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip19 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin19 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip20 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin20 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcip21 ainn aoutp sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xcin21 ainp aoutn sky130_fd_pr__cap_mim_m3_1 w='30' l='30' mf='1'
xma1 aoutn ainp atail VSS sky130_fd_pr__nfet_01v8 w='80' l='4' nf='8' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xma2 aoutp ainn atail VSS sky130_fd_pr__nfet_01v8 w='80' l='4' nf='8' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmat atail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w='128' l='8' nf='16' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmal1 aoutn cmc VDD VDD sky130_fd_pr__pfet_01v8 w='128' l='1' nf='8' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmal2 aoutp cmc VDD VDD sky130_fd_pr__pfet_01v8 w='128' l='1' nf='8' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmcsp cfold aoutp ctailp VSS sky130_fd_pr__nfet_01v8 w='4' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmcrp cmc VCM ctailp VSS sky130_fd_pr__nfet_01v8 w='4' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmctp ctailp NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w='8' l='8' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmcsn cfold aoutn ctailn VSS sky130_fd_pr__nfet_01v8 w='4' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmcrn cmc VCM ctailn VSS sky130_fd_pr__nfet_01v8 w='4' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmctn ctailn NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w='8' l='8' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmcd cmc cmc VDD VDD sky130_fd_pr__pfet_01v8 w='16' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmcf cfold cfold VDD VDD sky130_fd_pr__pfet_01v8 w='16' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmg1 INJP aoutn gs1 VSS sky130_fd_pr__nfet_01v8 w='4' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmg2 INJN aoutp gs2 VSS sky130_fd_pr__nfet_01v8 w='4' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmgt1 gs1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w='24' l='8' nf='3' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xmgt2 gs2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w='24' l='8' nf='3' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xrd0x gs1 gs2 VSS sky130_fd_pr__res_xhigh_po_0p69 l='3.8' mult='1' m='1'
.ends vga_offset_loop

.subckt vga VDD VSS INP INN OUTP OUTN VCTRL VREF
xxbias VDD VSS VREF pbias nbias vtap vmid vga_bias
xxcontrol VDD VSS VCTRL vmid pbias itail1 itail2 itail3 iload1 iload2 iload3 vga_controller
xpbn1 ibn1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w='160' l='2' nf='10' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xnbp1 ibp1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w='80' l='8' nf='10' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xxcell1 VDD VSS INP INN out1p out1n itail1 iload1 ibp1 ibn1 VREF gain_cell
xpbn2 ibn2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w='160' l='2' nf='10' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xnbp2 ibp2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w='80' l='8' nf='10' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xxcell2 VDD VSS out1p out1n out2p out2n itail2 iload2 ibp2 ibn2 VREF gain_cell
xpbn3 ibn3 pbias VDD VDD sky130_fd_pr__pfet_01v8 w='160' l='2' nf='10' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xnbp3 ibp3 nbias VSS VSS sky130_fd_pr__nfet_01v8 w='80' l='8' nf='10' ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1'
xxcell3 VDD VSS out2p out2n OUTP OUTN itail3 iload3 ibp3 ibn3 VREF gain_cell
xxloop VDD VSS OUTP OUTN out1p out1n VREF nbias vga_offset_loop
.ends vga

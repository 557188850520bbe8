* pwl8_tb converter testbench with the bias cell stand-ins
* benches/pwl8.tcl puts the models, the netlist, the codes of the condition and one control block
* of pwl8_dc.sp, pwl8_bw.sp or pwl8_hd3.sp around this circuit. inom, icut and lref come from
* designs/pwl8/pwl8.bench.spice.
.param vmid=1.65 amplitude=1.35 frequency=10e6 vbg=1.2
.param settle=2 static=1 lead=0
.param code1=32 code2=32 code3=32 code4=32 code5=32 code6=32 code7=32 code8=32

* supply, input and the 50 ohm load to mid-rail
Vdd vdd 0 {vdd}
Vin vin 0 dc {vmid} sin({vmid} {amplitude} {frequency})
Rload iout load 50
Vload load 0 {vmid}

* tail references at the tail codes of the condition, on the bias law of the module benches
Bt1 vdd itail1 I={inom}*(0.65+0.7*{code1}/63)*pow((temper+273.15)/300.15,1.75)
Bt2 vdd itail2 I={inom}*(0.65+0.7*{code2}/63)*pow((temper+273.15)/300.15,1.75)
Bt3 vdd itail3 I={inom}*(0.65+0.7*{code3}/63)*pow((temper+273.15)/300.15,1.75)
Bt4 vdd itail4 I={inom}*(0.65+0.7*{code4}/63)*pow((temper+273.15)/300.15,1.75)
Bt5 vdd itail5 I={inom}*(0.65+0.7*{code5}/63)*pow((temper+273.15)/300.15,1.75)
Bt6 vdd itail6 I={inom}*(0.65+0.7*{code6}/63)*pow((temper+273.15)/300.15,1.75)
Bt7 vdd itail7 I={inom}*(0.65+0.7*{code7}/63)*pow((temper+273.15)/300.15,1.75)
Bt8 vdd itail8 I={inom}*(0.65+0.7*{code8}/63)*pow((temper+273.15)/300.15,1.75)

* icut, and ishift and iladder as a bandgap voltage over res_xhigh_po of the ladder's width,
* so the shifter drops and the taps are resistor ratios, as the bias cell will make them
Icut vdd icut {icut}
Vbg bg 0 {vbg}
XRshift bg rshift 0 sky130_fd_pr__res_xhigh_po_0p35 L=210 mult=1 m=1
Vrshift rshift 0 0
Fshift vdd ishift Vrshift 1
XRladder bg rladder 0 sky130_fd_pr__res_xhigh_po_0p35 L={lref} mult=1 m=1
Vrladder rladder 0 0
Fladder vdd iladder Vrladder 1

Xdut vin iout itail1 itail2 itail3 itail4 itail5 itail6 itail7 itail8 icut ishift iladder vdd 0 pwl8
.end

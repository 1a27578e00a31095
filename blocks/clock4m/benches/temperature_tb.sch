v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {clock4m.sym} 200 0 0 0 {name=xdut}
C {lab_pin.sym} 140 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 20 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} 140 40 0 0 {name=l3 sig_type=std_logic lab=clk}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l5 sig_type=std_logic lab=0}
C {capa.sym} -120 0 0 0 {name=Cload m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -120 -30 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} -120 30 0 0 {name=l7 sig_type=std_logic lab=0}
C {code_shown.sym} -400 120 0 0 {name=measure only_toplevel=false value="tcleval(.include [file normalize [xschem get current_dirname]/temperature.ctl])"}

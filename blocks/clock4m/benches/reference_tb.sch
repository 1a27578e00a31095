v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {reference.sym} 200 0 0 0 {name=xref}
C {lab_pin.sym} 140 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 20 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} 140 40 0 0 {name=l3 sig_type=std_logic lab=out}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l5 sig_type=std_logic lab=0}
C {vsource.sym} -120 0 0 0 {name=Vout value=0.78 savecurrent=false}
C {lab_pin.sym} -120 -30 0 0 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} -120 30 0 0 {name=l7 sig_type=std_logic lab=0}
C {code_shown.sym} -400 120 0 0 {name=control only_toplevel=false value="
* the output is held at 0.78 V, the ring's rail at tt; the core is steered to its running
* state, because the zero-current state and gmin stepping can both settle elsewhere
.nodeset v(xref.pg)=0.6 v(xref.n1)=0.45 v(xref.pc)=0.35 v(xref.nc)=0.75 v(xref.tg)=0.68 v(xref.ga)=0.9 v(xref.sum)=0.7
.control
set num_threads=1
let iref = vector(9)
let ic1 = vector(9)
let idd = vector(9)
let k = 0
foreach v 1.08 1.2 1.32
  alterparam vdd=$v
  reset
  foreach t -25 27 100
    option temp=$t
    op
    let iref[k] = i(vout)
    let ic1[k] = @m.xref.xnmir.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
    let idd[k] = -i(vdd)
    let k = k + 1
  end
end
* index: supply 1.08, 1.2, 1.32 V (outer), temperature -25, 27, 100 C (inner)
let iref_ua = iref[4] * 1e6
let ic1_ua = ic1[4] * 1e6
let idd_ua = idd[4] * 1e6
let iref_m25_ua = iref[3] * 1e6
let iref_100_ua = iref[5] * 1e6
let iref_tc_ppm = (iref[5] - iref[3]) / (iref[4] * 125) * 1e6
let ic1_tc_ppm = (ic1[5] - ic1[3]) / (ic1[4] * 125) * 1e6
let sup = vector(3)
let sup[0] = abs(iref[6] - iref[0]) / (iref[3] * 0.24) * 100
let sup[1] = abs(iref[7] - iref[1]) / (iref[4] * 0.24) * 100
let sup[2] = abs(iref[8] - iref[2]) / (iref[5] * 0.24) * 100
let supply_pct_per_v = vecmax(sup)
print iref_ua ic1_ua idd_ua iref_m25_ua iref_100_ua iref_tc_ppm ic1_tc_ppm supply_pct_per_v
.endc
"}

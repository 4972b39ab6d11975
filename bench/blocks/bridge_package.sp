* bridge in its package: die rails, ground bounce, false edges and gate voltages
.include ../package.spice
.include ../stress/bridge_package_save.inc

* Method
* mod_logic drives the four level shifters, the two gate drivers and both legs, with the PVCM
* buffer on its 1 uF and the speaker, as in the whole driver. Every pin passes through the
* package (bench/package.spice) and the board decouples PVDD with 10 uF. The comparator outputs
* come from the die's VSS through 100 ohm. A current source across the speaker's inductance sets
* 0.7 PVDD/16 in it at the operating point and ramps to zero in the first 5 ns, so the run starts
* with the current that 70 % of State 1 keeps. State 1 and State 3 then alternate at 70 % for three
* periods, and State 2 and State 3 for three more while the current still flows the same way. Each
* leg so drives high, mid and low with the current out of it (leg P) or into it (leg N), the bridge
* returns current to PVDD in State 2, and every edge switches under load.
* A copy with a 0.25 ns maximum step read the same figures within 1 mV (tt, PVDD 5.0 V, on
* 2026-12-21), so the bench keeps 1 ns.

* board supplies
Vpvdd pvdd_source 0 {pvdd}
Rpvdd pvdd_source PVDD 0.05
Cpvdd PVDD pvdd_esr 10u
Rpvdd_esr pvdd_esr 0 0.01
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source VDD 0.1
Cvdd VDD 0 100n
Cpvcm PVCM pvcm_esr 1u
Rpvcm_esr pvcm_esr 0 0.05

* package of every pin
xpkg_pvdd PVDD_DIE PVDD package_power
xpkg_pgnd PGND_DIE 0 package_power
xpkg_vdd VDD_DIE VDD package_signal
xpkg_vss VSS_DIE 0 package_signal
xpkg_outp OUTP_DIE OUTP package_output
xpkg_outn OUTN_DIE OUTN package_output
xpkg_pvcm PVCM_DIE PVCM package_signal

* comparator outputs, 1 ns edges
Vc1 c1_drive VSS_DIE PULSE(0 {vdd} 0.2u 1n 1n 349n 500n 3)
Rc1 c1_drive C1 100
Vc2n c2n_drive VSS_DIE PULSE(0 {vdd} 1.7u 1n 1n 349n 500n 3)
Rc2n c2n_drive C2N 100
Vhold HOLD VSS_DIE 0
Vlevel_pvdd level_pvdd 0 {pvdd} ; the control section reads the supplies from these
Vlevel_vdd level_vdd 0 {vdd}
cw_c1 C1 VSS_DIE 10f ; wire estimate
cw_c2n C2N VSS_DIE 10f ; wire estimate

* modulator logic and level shifters
xmodulate C1 C2N HOLD H L VDD_DIE VSS_DIE mod_logic
xshift_p_up H UP_P VDD_DIE PVDD_DIE VSS_DIE PGND_DIE level_shifter
xshift_p_down L DOWN_P VDD_DIE PVDD_DIE VSS_DIE PGND_DIE level_shifter
xshift_n_up L UP_N VDD_DIE PVDD_DIE VSS_DIE PGND_DIE level_shifter
xshift_n_down H DOWN_N VDD_DIE PVDD_DIE VSS_DIE PGND_DIE level_shifter
cw_up_p UP_P PGND_DIE 40f ; wire estimate, as in ketlev
cw_down_p DOWN_P PGND_DIE 40f ; wire estimate
cw_up_n UP_N PGND_DIE 40f ; wire estimate
cw_down_n DOWN_N PGND_DIE 40f ; wire estimate

* bridge legs, mid-rail buffer and speaker
xdrive_p UP_P DOWN_P GATE_P_P GATE_N_P GATE_C_P PVDD_DIE PGND_DIE gate_driver
xleg_p GATE_P_P GATE_N_P GATE_C_P OUTP_DIE PVCM_DIE PVDD_DIE PGND_DIE power_stage
xdrive_n UP_N DOWN_N GATE_P_N GATE_N_N GATE_C_N PVDD_DIE PGND_DIE gate_driver
xleg_n GATE_P_N GATE_N_N GATE_C_N OUTN_DIE PVCM_DIE PVDD_DIE PGND_DIE power_stage
xmid PVCM_DIE PVDD_DIE PGND_DIE pvcm_buffer
Rspeaker OUTP speaker 16
Lspeaker speaker OUTN 30u
Ipreset OUTN speaker PWL(0 {0.7*pvdd/16} 5n 0)

.control
set num_threads=1
* KLU stopped at the first step with the package's inductors (timestep too small at 78 fs).
option method=gear trtol=1 sparse
save level_pvdd level_vdd H L UP_P DOWN_P UP_N DOWN_N GATE_P_P GATE_N_P GATE_C_P GATE_P_N GATE_N_N GATE_C_N
save PVDD_DIE PGND_DIE VDD_DIE VSS_DIE PVCM_DIE i(Lspeaker)
save xleg_p.out_die xleg_p.mid xleg_n.out_die xleg_n.mid
tran 0.5n 3.2u 0 1n
meas tran pvdd_v find v(level_pvdd) at=10n
meas tran vdd_v find v(level_vdd) at=10n
let half_pvdd = pvdd_v/2
let half_vdd = vdd_v/2
let gate_window = time ge 0.1u
.include ../stress/bridge_package_check.inc
echo "gate_max_v = $&gate_max"
echo "gate worst: $gate_worst"

* drain junctions of the common-mode pair while it is on (State 3)
* A's drain is OUT's p+ and B's is PVCM's, both in the well on MID; each is the emitter of the
* kit's vertical PNP. The figure is the highest of the four over their well while GC is low.
let mid_on_p = ((v(GATE_C_P)-v(PGND_DIE)) lt half_pvdd)*gate_window
let mid_on_n = ((v(GATE_C_N)-v(PGND_DIE)) lt half_pvdd)*gate_window
let off_p = 10*(1-mid_on_p)
let off_n = 10*(1-mid_on_n)
let junction_a_p = vecmax((v(xleg_p.out_die)-v(xleg_p.mid))*mid_on_p - off_p)
let junction_b_p = vecmax((v(PVCM_DIE)-v(xleg_p.mid))*mid_on_p - off_p)
let junction_a_n = vecmax((v(xleg_n.out_die)-v(xleg_n.mid))*mid_on_n - off_n)
let junction_b_n = vecmax((v(PVCM_DIE)-v(xleg_n.mid))*mid_on_n - off_n)
let cm_junction = max(max(junction_a_p, junction_b_p), max(junction_a_n, junction_b_n))
echo "junctions a_p $&junction_a_p b_p $&junction_b_p a_n $&junction_a_n b_n $&junction_b_n"
echo "cm_junction_v = $&cm_junction"

* die rails and ground against the logic's ground
let rail = v(PVDD_DIE)-v(PGND_DIE)
let ground = v(PGND_DIE)-v(VSS_DIE)
let rail_max = vecmax(rail*gate_window)
let rail_min = vecmin(rail + 100*(1-gate_window))
let ground_vss = vecmax(abs(ground)*gate_window)
let rail_high = rail_max/pvdd_v
let rail_low = rail_min/pvdd_v
meas tran speaker_held find i(Lspeaker) at=1.7u
let speaker_ratio = speaker_held/(0.7*pvdd_v/16)
echo "rail_max_v = $&rail_max"
echo "rail_high_ratio = $&rail_high"
echo "rail_low_ratio = $&rail_low"
echo "pgnd_vss_v = $&ground_vss"
echo "speaker_held_a = $&speaker_held"
echo "speaker_held_ratio = $&speaker_ratio"

* edges of each shifter and driver output against the edges of its input
* Each node is read against its own domain's ground at half its rail. A gate driver output
* moves once for each edge of its leg's UP (GP), DN (GN) or of both low (GC).
let n = length(time)
let n1 = n-1
let n2 = n-2
let w = gate_window[1,$&n1]
let h = (v(H)-v(VSS_DIE)) gt half_vdd
let l = (v(L)-v(VSS_DIE)) gt half_vdd
let up_p = (v(UP_P)-v(PGND_DIE)) gt half_pvdd
let down_p = (v(DOWN_P)-v(PGND_DIE)) gt half_pvdd
let up_n = (v(UP_N)-v(PGND_DIE)) gt half_pvdd
let down_n = (v(DOWN_N)-v(PGND_DIE)) gt half_pvdd
let idle_p = not (up_p or down_p)
let idle_n = not (up_n or down_n)
let gp_p = (v(GATE_P_P)-v(PGND_DIE)) gt half_pvdd
let gn_p = (v(GATE_N_P)-v(PGND_DIE)) gt half_pvdd
let gc_p = (v(GATE_C_P)-v(PGND_DIE)) gt half_pvdd
let gp_n = (v(GATE_P_N)-v(PGND_DIE)) gt half_pvdd
let gn_n = (v(GATE_N_N)-v(PGND_DIE)) gt half_pvdd
let gc_n = (v(GATE_C_N)-v(PGND_DIE)) gt half_pvdd
let e_h = mean(abs(h[1,$&n1]-h[0,$&n2])*w)*n1
let e_l = mean(abs(l[1,$&n1]-l[0,$&n2])*w)*n1
let e_up_p = mean(abs(up_p[1,$&n1]-up_p[0,$&n2])*w)*n1
let e_down_p = mean(abs(down_p[1,$&n1]-down_p[0,$&n2])*w)*n1
let e_up_n = mean(abs(up_n[1,$&n1]-up_n[0,$&n2])*w)*n1
let e_down_n = mean(abs(down_n[1,$&n1]-down_n[0,$&n2])*w)*n1
let e_idle_p = mean(abs(idle_p[1,$&n1]-idle_p[0,$&n2])*w)*n1
let e_idle_n = mean(abs(idle_n[1,$&n1]-idle_n[0,$&n2])*w)*n1
let e_gp_p = mean(abs(gp_p[1,$&n1]-gp_p[0,$&n2])*w)*n1
let e_gn_p = mean(abs(gn_p[1,$&n1]-gn_p[0,$&n2])*w)*n1
let e_gc_p = mean(abs(gc_p[1,$&n1]-gc_p[0,$&n2])*w)*n1
let e_gp_n = mean(abs(gp_n[1,$&n1]-gp_n[0,$&n2])*w)*n1
let e_gn_n = mean(abs(gn_n[1,$&n1]-gn_n[0,$&n2])*w)*n1
let e_gc_n = mean(abs(gc_n[1,$&n1]-gc_n[0,$&n2])*w)*n1
let shifter_extra = abs(e_up_p-e_h) + abs(e_down_n-e_h) + abs(e_down_p-e_l) + abs(e_up_n-e_l)
let driver_extra = abs(e_gp_p-e_up_p) + abs(e_gn_p-e_down_p) + abs(e_gc_p-e_idle_p) + abs(e_gp_n-e_up_n) + abs(e_gn_n-e_down_n) + abs(e_gc_n-e_idle_n)
let false_edges = shifter_extra + driver_extra
echo "edges h $&e_h l $&e_l up_p $&e_up_p down_p $&e_down_p up_n $&e_up_n down_n $&e_down_n"
echo "edges idle_p $&e_idle_p gp_p $&e_gp_p gn_p $&e_gn_p gc_p $&e_gc_p idle_n $&e_idle_n gp_n $&e_gp_n gn_n $&e_gn_n gc_n $&e_gc_n"
echo "h_edges = $&e_h"
echo "l_edges = $&e_l"
echo "shifter_false_edges = $&shifter_extra"
echo "driver_false_edges = $&driver_extra"
echo "false_edges = $&false_edges"
.endc
.end

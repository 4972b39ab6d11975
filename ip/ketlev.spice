* ketlev

.subckt ketlev INP INN OUTP OUTN PVCM PVDD PGND VDDA VDD VSS VREF CLK HOLD T0 T1 T2 T3 TC_CHARGE TC_RESET TC_CMP

* references
xbias VREF VCM IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 VDDA VSS bias

* loop filter
* The bridge outputs enter crossed, which closes the loop with negative feedback.
xinteg1 INP INN OUTN OUTP INTEG1_P INTEG1_N VCM IB1 HOLD T0 T1 T2 T3 VDDA VDD VSS integ1
xinteg2 INTEG1_P INTEG1_N ERR_P ERR_N VCM IB2 HOLD T0 T1 T2 T3 VDDA VDD VSS integ2

* carrier and comparators
xcarrier CLK TRI_P TRI_N VCM IB3 IB4 IB5 T0 T1 T2 T3 PVDD VDDA VDD VSS carrier
xcompare_high ERR_P ERR_N TRI_P TRI_N C1 IB7 VDDA VSS comparator
* Swapped err inputs make this output C2N, low above the lower carrier.
xcompare_low ERR_N ERR_P TRI_P TRI_N C2N IB8 VDDA VSS comparator

* time-constant replica
xreplica VREF CLK TC_CHARGE TC_RESET T0 T1 T2 T3 TC_CMP IB9 VDDA VDD VSS tc_replica

* state decode
xmodulate C1 C2N HOLD H L VDD VSS mod_logic

* level shifters, one per input of each leg
xshift_p_up H UP_P VDD PVDD VSS PGND level_shifter
xshift_p_down L DOWN_P VDD PVDD VSS PGND level_shifter
xshift_n_up L UP_N VDD PVDD VSS PGND level_shifter
xshift_n_down H DOWN_N VDD PVDD VSS PGND level_shifter

* bridge legs
xdrive_p UP_P DOWN_P GATE_P_P GATE_N_P GATE_C_P PVDD PGND gate_driver
xleg_p GATE_P_P GATE_N_P GATE_C_P OUTP PVCM PVDD PGND power_stage
xdrive_n UP_N DOWN_N GATE_P_N GATE_N_N GATE_C_N PVDD PGND gate_driver
xleg_n GATE_P_N GATE_N_N GATE_C_N OUTN PVCM PVDD PGND power_stage

* mid-rail buffer
xmid PVCM PVDD PGND pvcm_buffer

* wire estimates
* Capacitances are estimates of the routes in a 600 um by 400 um floor plan, about 0.15 fF/um on
* metal 2 and 3 with the gate and junction loads left to the devices.
cw_err_p ERR_P VSS 20f
cw_err_n ERR_N VSS 20f
cw_tri_p TRI_P VSS 30f
cw_tri_n TRI_N VSS 30f
cw_c1 C1 VSS 10f
cw_c2n C2N VSS 10f
cw_integ1_p INTEG1_P VSS 20f
cw_integ1_n INTEG1_N VSS 20f
cw_vcm VCM VSS 90f
cw_hold HOLD VSS 90f
cw_t0 T0 VSS 90f
cw_t1 T1 VSS 90f
cw_t2 T2 VSS 90f
cw_t3 T3 VSS 90f
cw_up_p UP_P PGND 40f
cw_down_p DOWN_P PGND 40f
cw_up_n UP_N PGND 40f
cw_down_n DOWN_N PGND 40f

.ends ketlev

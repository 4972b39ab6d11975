* carrier bench circuit
.include ../../ip/carrier.spice
.param duty=0.5
.param clock_start=0.5u
.param start_level=0.5

* supplies
Vdda VDDA 0 {vdd}
Vdd VDD 0 {vdd}
Vpvdd PVDD_SOURCE 0 {pvdd}
Rpvdd PVDD_SOURCE PVDD 0.05

* bias from VREF through its 1 kohm source
Vref VREF_SOURCE 0 1.2
Rref VREF_SOURCE VREF 1k
Xbias VREF VCM IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 VDDA 0 bias

* load the outputs the carrier and comparators leave free, as their OTAs would
XL1 IB1 IB1 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XL2 IB2 IB2 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XL6 IB6 IB6 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XL9 IB9 IB9 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XL10 IB10 IB10 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

* clock, 2 ns edges
* As in the whole-driver fixture, CLK sits at start_level of VDD for the
* operating point, goes low a quarter period before clock_start, and rises
* there for the first time.
Vclk CLK CLK_RUN PULSE(0 {vdd} {clock_start} 2n 2n {duty*1u - 2n} 1u)
Vclk_start CLK_RUN 0 PWL(0 {start_level*vdd} {clock_start - 0.25u} {start_level*vdd} {clock_start - 0.248u} 0)

* trim code 6 from logic levels through 100 ohm
Vtrim_high TRIM_HIGH 0 {vdd}
Rt0 T0 0 100
Rt1 TRIM_HIGH T1 100
Rt2 TRIM_HIGH T2 100
Rt3 T3 0 100

* carrier on its own VDDA source, so its current is measured alone
Vdda_carrier VDDA_CARRIER 0 {vdd}
Xcarrier CLK TRIP TRIN VCM IB3 IB4 IB5 T0 T1 T2 T3 PVDD VDDA_CARRIER VDD 0 carrier

* comparator summing networks as the load, err at rest, on their own supply
Vdda_load VDDA_LOAD 0 {vdd}
Verr ERR 0 0.9
Xhigh ERR ERR TRIP TRIN C1 IB7 VDDA_LOAD 0 comparator
Xlow ERR ERR TRIP TRIN C2N IB8 VDDA_LOAD 0 comparator


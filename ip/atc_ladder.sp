.subckt atc_ladder VSS VRH VRL T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18

* SEGMENTS
* 20 x 1 kohm: 8 uA across 160 mV, Thevenin at most 5 kohm
RSEGMENT0 VRL TAP0 {1k*rfac}
RSEGMENT1 TAP0 TAP1 {1k*rfac}
RSEGMENT2 TAP1 TAP2 {1k*rfac}
RSEGMENT3 TAP2 TAP3 {1k*rfac}
RSEGMENT4 TAP3 TAP4 {1k*rfac}
RSEGMENT5 TAP4 TAP5 {1k*rfac}
RSEGMENT6 TAP5 TAP6 {1k*rfac}
RSEGMENT7 TAP6 TAP7 {1k*rfac}
RSEGMENT8 TAP7 TAP8 {1k*rfac}
RSEGMENT9 TAP8 TAP9 {1k*rfac}
RSEGMENT10 TAP9 TAP10 {1k*rfac}
RSEGMENT11 TAP10 TAP11 {1k*rfac}
RSEGMENT12 TAP11 TAP12 {1k*rfac}
RSEGMENT13 TAP12 TAP13 {1k*rfac}
RSEGMENT14 TAP13 TAP14 {1k*rfac}
RSEGMENT15 TAP14 TAP15 {1k*rfac}
RSEGMENT16 TAP15 TAP16 {1k*rfac}
RSEGMENT17 TAP16 TAP17 {1k*rfac}
RSEGMENT18 TAP17 TAP18 {1k*rfac}
RSEGMENT19 TAP18 VRH {1k*rfac}

* TAP FILTERS
* Each comparator draws the same charge from its tap at every clock edge as from VIN.
* A 20 kohm, 15.8 fF filter gives the tap the per-comparator share of the 300 fF on VIN
* and a time constant of 0.4 ns, long against the 30 ps decision, so the kick is
* common mode at the comparator, and settled to 1e-4 by the next edge.
RFILTER0 TAP0 T0 {20k*rfac}
CFILTER0 T0 VSS {15.8f*cfac}
RFILTER1 TAP1 T1 {20k*rfac}
CFILTER1 T1 VSS {15.8f*cfac}
RFILTER2 TAP2 T2 {20k*rfac}
CFILTER2 T2 VSS {15.8f*cfac}
RFILTER3 TAP3 T3 {20k*rfac}
CFILTER3 T3 VSS {15.8f*cfac}
RFILTER4 TAP4 T4 {20k*rfac}
CFILTER4 T4 VSS {15.8f*cfac}
RFILTER5 TAP5 T5 {20k*rfac}
CFILTER5 T5 VSS {15.8f*cfac}
RFILTER6 TAP6 T6 {20k*rfac}
CFILTER6 T6 VSS {15.8f*cfac}
RFILTER7 TAP7 T7 {20k*rfac}
CFILTER7 T7 VSS {15.8f*cfac}
RFILTER8 TAP8 T8 {20k*rfac}
CFILTER8 T8 VSS {15.8f*cfac}
RFILTER9 TAP9 T9 {20k*rfac}
CFILTER9 T9 VSS {15.8f*cfac}
RFILTER10 TAP10 T10 {20k*rfac}
CFILTER10 T10 VSS {15.8f*cfac}
RFILTER11 TAP11 T11 {20k*rfac}
CFILTER11 T11 VSS {15.8f*cfac}
RFILTER12 TAP12 T12 {20k*rfac}
CFILTER12 T12 VSS {15.8f*cfac}
RFILTER13 TAP13 T13 {20k*rfac}
CFILTER13 T13 VSS {15.8f*cfac}
RFILTER14 TAP14 T14 {20k*rfac}
CFILTER14 T14 VSS {15.8f*cfac}
RFILTER15 TAP15 T15 {20k*rfac}
CFILTER15 T15 VSS {15.8f*cfac}
RFILTER16 TAP16 T16 {20k*rfac}
CFILTER16 T16 VSS {15.8f*cfac}
RFILTER17 TAP17 T17 {20k*rfac}
CFILTER17 T17 VSS {15.8f*cfac}
RFILTER18 TAP18 T18 {20k*rfac}
CFILTER18 T18 VSS {15.8f*cfac}

* WIRE
CWTAP0 TAP0 VSS {0.15f*wfac}
CWT0 T0 VSS {0.15f*wfac}
CWTAP1 TAP1 VSS {0.15f*wfac}
CWT1 T1 VSS {0.15f*wfac}
CWTAP2 TAP2 VSS {0.15f*wfac}
CWT2 T2 VSS {0.15f*wfac}
CWTAP3 TAP3 VSS {0.15f*wfac}
CWT3 T3 VSS {0.15f*wfac}
CWTAP4 TAP4 VSS {0.15f*wfac}
CWT4 T4 VSS {0.15f*wfac}
CWTAP5 TAP5 VSS {0.15f*wfac}
CWT5 T5 VSS {0.15f*wfac}
CWTAP6 TAP6 VSS {0.15f*wfac}
CWT6 T6 VSS {0.15f*wfac}
CWTAP7 TAP7 VSS {0.15f*wfac}
CWT7 T7 VSS {0.15f*wfac}
CWTAP8 TAP8 VSS {0.15f*wfac}
CWT8 T8 VSS {0.15f*wfac}
CWTAP9 TAP9 VSS {0.15f*wfac}
CWT9 T9 VSS {0.15f*wfac}
CWTAP10 TAP10 VSS {0.15f*wfac}
CWT10 T10 VSS {0.15f*wfac}
CWTAP11 TAP11 VSS {0.15f*wfac}
CWT11 T11 VSS {0.15f*wfac}
CWTAP12 TAP12 VSS {0.15f*wfac}
CWT12 T12 VSS {0.15f*wfac}
CWTAP13 TAP13 VSS {0.15f*wfac}
CWT13 T13 VSS {0.15f*wfac}
CWTAP14 TAP14 VSS {0.15f*wfac}
CWT14 T14 VSS {0.15f*wfac}
CWTAP15 TAP15 VSS {0.15f*wfac}
CWT15 T15 VSS {0.15f*wfac}
CWTAP16 TAP16 VSS {0.15f*wfac}
CWT16 T16 VSS {0.15f*wfac}
CWTAP17 TAP17 VSS {0.15f*wfac}
CWT17 T17 VSS {0.15f*wfac}
CWTAP18 TAP18 VSS {0.15f*wfac}
CWT18 T18 VSS {0.15f*wfac}
CWVRH VRH VSS {1f*wfac}
CWVRL VRL VSS {1f*wfac}
.ends atc_ladder

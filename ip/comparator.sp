.subckt comparator vdd vss inp inn hys out ibias icas

* BIAS INPUTS
xm_bias        ibias       ibias    vss         vss sg13_lv_nmos w=4u l=8u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u    ; two units of Iu, 8 um long against DIBL in the copies
xm_tail        tail        ibias    vss         vss sg13_lv_nmos w=16u l=8u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; 4 Iu, of which the cascode shift takes one
xm_second_tail second_tail ibias    vss         vss sg13_lv_nmos w=4u l=8u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u    ; Iu for the output stage
xm_hys_sink    hys_tail    ibias    vss         vss sg13_lv_nmos w=1.5u l=32u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; about Iu/9; long, so h stays within 2.7 to 3.5 mV over corners and modes

* CASCODE BIAS
* The icas unit runs down a narrow diode into the tail, so the cascode gate follows the tail
* at every corner and input common mode, and the pair keeps about 0.1 V across it.
xm_shift       icas        icas     tail        vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PREAMPLIFIER
xm_in_p        drain_p     inp      tail        vss sg13_lv_nmos w=90u l=2u ng=2 ad=17.1p as=30.6p pd=90.76u ps=181.36u ; 180 um2 for 0.55 mV sigma, weak inversion
xm_in_n        drain_n     inn      tail        vss sg13_lv_nmos w=90u l=2u ng=2 ad=17.1p as=30.6p pd=90.76u ps=181.36u
xm_cas_p       load_p      icas     drain_p     vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; holds the pair's drains, so its Cgd is not multiplied
xm_cas_n       load_n      icas     drain_n     vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm_load_p      load_p      common   vdd         vdd sg13_lv_pmos w=24u l=6u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.36u ; low Vsg for cascode headroom in fast mode
xm_load_n      load_n      common   vdd         vdd sg13_lv_pmos w=24u l=6u ng=2 ad=4.56p as=8.16p pd=24.76u ps=49.36u

* COMMON-MODE SENSE
* The loads take their gate from the midpoint of two long NMOS in triode, about 430 kOhm each at tt.
* Do not use rppd here. Its model stalls gear wherever its current crosses zero in a fast edge.
xm_sense_p     load_p      vdd      common      vss sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.1005p as=0.1005p pd=1.34u ps=1.34u ; narrow, so little channel charge on the load nodes
xm_sense_n     load_n      vdd      common      vss sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.1005p as=0.1005p pd=1.34u ps=1.34u

* HYSTERESIS STEERING
* The sink is switched onto the load of the side that must win, so a high hys lowers the threshold to -h.
* Both switch gates come through slow inverters of equal delay. A direct drive from hys made the Schmitt
* edge so fast that gear stalled in it.
xm_steer_p     load_p      hys_true hys_tail    vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small, it carries 0.25 uA at most
xm_steer_n     load_n      hys_bar  hys_tail    vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_invert_n    hys_bar     hys      vss         vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; long, for an edge of a few ns
xm_invert_p    hys_bar     hys      vdd         vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_restore_n   hys_true    hys_bar  vss         vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_restore_p   hys_true    hys_bar  vdd         vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* OUTPUT STAGE
xm_second_n    drain_down  load_n   second_tail vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; 8 um2, its offset is divided by the preamplifier gain
xm_second_p    drain_up    load_p   second_tail vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xm_diode_down  drain_down  drain_down vdd       vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; small, behind the preamplifier gain
xm_diode_up    drain_up    drain_up vdd         vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_copy_down   mirror      drain_down vdd       vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_copy_up     stage       drain_up vdd         vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_mirror      mirror      mirror   vss         vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; narrow, so its Vgs comes near the inverter threshold
xm_pull        stage       mirror   vss         vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* OUTPUT INVERTER
xm_out_n       out         stage    vss         vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives one standard-cell input
xm_out_p       out         stage    vdd         vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; equal widths put the threshold near the mirror voltage

.ends comparator

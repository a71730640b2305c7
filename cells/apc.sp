* Pennant-APC top: the 3.3 V macro `apc`, wiring its blocks (not a leaf: instances only).
* Ports: vdd vss (3.0-3.6 V), vddd (1.2 V logic supply), ld_k (laser cathode, the sink's drain), pd_a (photodiode
* anode), and the controller's 1.2 V side: trim4..0 and th14..0 (thermometer) and drv_en in, vdd_ok and ilim out.
* Estimated wire loads: the kit's cparasitic on every net between blocks, sized from a first floorplan guess of
* the macro (about 300 x 300 um, 0.1 fF/um of Metal2 over substrate): long nets 30-50 fF, local nets 10 fF.
.subckt apc vdd vss vddd ld_k pd_a trim4 trim3 trim2 trim1 trim0 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 drv_en vdd_ok ilim
* bias: 5 uA units sourced to the bandgap, error amplifier, supervisor and driver
Xbias vdd vss ib_bg ib_ea ib_sv ib_dr bias_ok bias
* bandgap: trimmed vset_raw into the softstart, untrimmed vref_sv for the supervisor, izc for the clamp
Xbg vdd vss ib_bg trh4 trh3 trh2 trh1 trh0 trb4 trb3 trb2 trb1 trb0 vset_raw vref_sv bg_ok izc bandgap
Xss vset_raw vset run runb vss softstart
Xea vdd vss vset sense gate ib_ea run runb t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 error_amp
Xdr vdd ld_k gate vss ib_dr izc run runb ilim_hv driver
Xsd pd_a sense vdd vss t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 sense_dac
Xsv vdd vddd vss ib_sv bias_ok bg_ok vref_sv drv_en_hv vdd_ok run runb supervisor
* level shifters 1.2 V -> 3.3 V: 5 trim, 15 thermometer, drv_en (21 instances, no m=)
Xlst4 vdd vddd vss trim4 trh4 trb4 level_shift
Xlst3 vdd vddd vss trim3 trh3 trb3 level_shift
Xlst2 vdd vddd vss trim2 trh2 trb2 level_shift
Xlst1 vdd vddd vss trim1 trh1 trb1 level_shift
Xlst0 vdd vddd vss trim0 trh0 trb0 level_shift
Xlsh14 vdd vddd vss th14 t14 tb14 level_shift
Xlsh13 vdd vddd vss th13 t13 tb13 level_shift
Xlsh12 vdd vddd vss th12 t12 tb12 level_shift
Xlsh11 vdd vddd vss th11 t11 tb11 level_shift
Xlsh10 vdd vddd vss th10 t10 tb10 level_shift
Xlsh9 vdd vddd vss th9 t9 tb9 level_shift
Xlsh8 vdd vddd vss th8 t8 tb8 level_shift
Xlsh7 vdd vddd vss th7 t7 tb7 level_shift
Xlsh6 vdd vddd vss th6 t6 tb6 level_shift
Xlsh5 vdd vddd vss th5 t5 tb5 level_shift
Xlsh4 vdd vddd vss th4 t4 tb4 level_shift
Xlsh3 vdd vddd vss th3 t3 tb3 level_shift
Xlsh2 vdd vddd vss th2 t2 tb2 level_shift
Xlsh1 vdd vddd vss th1 t1 tb1 level_shift
Xlsh0 vdd vddd vss th0 t0 tb0 level_shift
Xlsd vdd vddd vss drv_en drv_en_hv drv_enb_hv level_shift
* 3.3 V -> 1.2 V for ilim (vdd_ok is shifted inside the supervisor)
Xldi vddd vss ilim_hv ilim level_down
* estimated wire loads
XCw_ib_bg ib_bg vss cparasitic c=30f
XCw_ib_ea ib_ea vss cparasitic c=40f
XCw_ib_sv ib_sv vss cparasitic c=40f
XCw_ib_dr ib_dr vss cparasitic c=50f
XCw_bias_ok bias_ok vss cparasitic c=40f
XCw_vset_raw vset_raw vss cparasitic c=30f
XCw_vref_sv vref_sv vss cparasitic c=40f
XCw_bg_ok bg_ok vss cparasitic c=40f
XCw_izc izc vss cparasitic c=50f
XCw_vset vset vss cparasitic c=20f
XCw_sense sense vss cparasitic c=30f
XCw_gate gate vss cparasitic c=30f
XCw_run run vss cparasitic c=60f
XCw_runb runb vss cparasitic c=60f
XCw_drv_en_hv drv_en_hv vss cparasitic c=30f
XCw_ilim_hv ilim_hv vss cparasitic c=30f
XCw_t14 t14 vss cparasitic c=30f
XCw_t13 t13 vss cparasitic c=30f
XCw_t12 t12 vss cparasitic c=30f
XCw_t11 t11 vss cparasitic c=30f
XCw_t10 t10 vss cparasitic c=30f
XCw_t9 t9 vss cparasitic c=30f
XCw_t8 t8 vss cparasitic c=30f
XCw_t7 t7 vss cparasitic c=30f
XCw_t6 t6 vss cparasitic c=30f
XCw_t5 t5 vss cparasitic c=30f
XCw_t4 t4 vss cparasitic c=30f
XCw_t3 t3 vss cparasitic c=30f
XCw_t2 t2 vss cparasitic c=30f
XCw_t1 t1 vss cparasitic c=30f
XCw_t0 t0 vss cparasitic c=30f
XCw_trh4 trh4 vss cparasitic c=20f
XCw_trb4 trb4 vss cparasitic c=20f
XCw_trh3 trh3 vss cparasitic c=20f
XCw_trb3 trb3 vss cparasitic c=20f
XCw_trh2 trh2 vss cparasitic c=20f
XCw_trb2 trb2 vss cparasitic c=20f
XCw_trh1 trh1 vss cparasitic c=20f
XCw_trb1 trb1 vss cparasitic c=20f
XCw_trh0 trh0 vss cparasitic c=20f
XCw_trb0 trb0 vss cparasitic c=20f
.ends apc

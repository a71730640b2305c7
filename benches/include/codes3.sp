* codes3: three-window code schedule for the whole-circuit benches (with include/apc_tb.sp).
* .params: code_a from the start, code_b from t_b, code_c from t_c; each pin through 100 ohm, 2 ns edges.
Vc3 c3_s 0 PWL(0 {vddd*bit(code_a,3)} {t_b} {vddd*bit(code_a,3)} {t_b+2n} {vddd*bit(code_b,3)} {t_c} {vddd*bit(code_b,3)} {t_c+2n} {vddd*bit(code_c,3)})
Vc2 c2_s 0 PWL(0 {vddd*bit(code_a,2)} {t_b} {vddd*bit(code_a,2)} {t_b+2n} {vddd*bit(code_b,2)} {t_c} {vddd*bit(code_b,2)} {t_c+2n} {vddd*bit(code_c,2)})
Vc1 c1_s 0 PWL(0 {vddd*bit(code_a,1)} {t_b} {vddd*bit(code_a,1)} {t_b+2n} {vddd*bit(code_b,1)} {t_c} {vddd*bit(code_b,1)} {t_c+2n} {vddd*bit(code_c,1)})
Vc0 c0_s 0 PWL(0 {vddd*bit(code_a,0)} {t_b} {vddd*bit(code_a,0)} {t_b+2n} {vddd*bit(code_b,0)} {t_c} {vddd*bit(code_b,0)} {t_c+2n} {vddd*bit(code_c,0)})
Rc3 c3_s code3 100
Rc2 c2_s code2 100
Rc1 c1_s code1 100
Rc0 c0_s code0 100

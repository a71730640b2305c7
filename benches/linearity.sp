* linearity: the whole circuit with its controller at typical, untrimmed (trim 16): the 16 codes as a staircase
* after a 2 us power-up, code 0 until 14 us and one code every 5 us after it (the controller steps the thermometer
* one unit a clock). Each code's monitor current is the mean of the last 1 us of its window.
* inl_pct: worst |I(k) / L(k) - 1| * 100 over the codes, L the line through codes 0 and 15 (row setpoint_linearity).
.param tramp=2u trimcode=16 pd_open=0
.include include/apc_tb.sp
* code staircase 0, 1, ..., 15 (bit(c, i) is defined in apc_tb.sp)
Vc3 c3_s 0 PWL(0 {vddd*bit(0,3)} 14u {vddd*bit(0,3)} 14.002u {vddd*bit(1,3)} 19u {vddd*bit(1,3)} 19.002u {vddd*bit(2,3)} 24u {vddd*bit(2,3)} 24.002u {vddd*bit(3,3)} 29u {vddd*bit(3,3)} 29.002u {vddd*bit(4,3)} 34u {vddd*bit(4,3)} 34.002u {vddd*bit(5,3)} 39u {vddd*bit(5,3)} 39.002u {vddd*bit(6,3)} 44u {vddd*bit(6,3)} 44.002u {vddd*bit(7,3)} 49u {vddd*bit(7,3)} 49.002u {vddd*bit(8,3)} 54u {vddd*bit(8,3)} 54.002u {vddd*bit(9,3)} 59u {vddd*bit(9,3)} 59.002u {vddd*bit(10,3)} 64u {vddd*bit(10,3)} 64.002u {vddd*bit(11,3)} 69u {vddd*bit(11,3)} 69.002u {vddd*bit(12,3)} 74u {vddd*bit(12,3)} 74.002u {vddd*bit(13,3)} 79u {vddd*bit(13,3)} 79.002u {vddd*bit(14,3)} 84u {vddd*bit(14,3)} 84.002u {vddd*bit(15,3)})
Rc3 c3_s code3 100
Vc2 c2_s 0 PWL(0 {vddd*bit(0,2)} 14u {vddd*bit(0,2)} 14.002u {vddd*bit(1,2)} 19u {vddd*bit(1,2)} 19.002u {vddd*bit(2,2)} 24u {vddd*bit(2,2)} 24.002u {vddd*bit(3,2)} 29u {vddd*bit(3,2)} 29.002u {vddd*bit(4,2)} 34u {vddd*bit(4,2)} 34.002u {vddd*bit(5,2)} 39u {vddd*bit(5,2)} 39.002u {vddd*bit(6,2)} 44u {vddd*bit(6,2)} 44.002u {vddd*bit(7,2)} 49u {vddd*bit(7,2)} 49.002u {vddd*bit(8,2)} 54u {vddd*bit(8,2)} 54.002u {vddd*bit(9,2)} 59u {vddd*bit(9,2)} 59.002u {vddd*bit(10,2)} 64u {vddd*bit(10,2)} 64.002u {vddd*bit(11,2)} 69u {vddd*bit(11,2)} 69.002u {vddd*bit(12,2)} 74u {vddd*bit(12,2)} 74.002u {vddd*bit(13,2)} 79u {vddd*bit(13,2)} 79.002u {vddd*bit(14,2)} 84u {vddd*bit(14,2)} 84.002u {vddd*bit(15,2)})
Rc2 c2_s code2 100
Vc1 c1_s 0 PWL(0 {vddd*bit(0,1)} 14u {vddd*bit(0,1)} 14.002u {vddd*bit(1,1)} 19u {vddd*bit(1,1)} 19.002u {vddd*bit(2,1)} 24u {vddd*bit(2,1)} 24.002u {vddd*bit(3,1)} 29u {vddd*bit(3,1)} 29.002u {vddd*bit(4,1)} 34u {vddd*bit(4,1)} 34.002u {vddd*bit(5,1)} 39u {vddd*bit(5,1)} 39.002u {vddd*bit(6,1)} 44u {vddd*bit(6,1)} 44.002u {vddd*bit(7,1)} 49u {vddd*bit(7,1)} 49.002u {vddd*bit(8,1)} 54u {vddd*bit(8,1)} 54.002u {vddd*bit(9,1)} 59u {vddd*bit(9,1)} 59.002u {vddd*bit(10,1)} 64u {vddd*bit(10,1)} 64.002u {vddd*bit(11,1)} 69u {vddd*bit(11,1)} 69.002u {vddd*bit(12,1)} 74u {vddd*bit(12,1)} 74.002u {vddd*bit(13,1)} 79u {vddd*bit(13,1)} 79.002u {vddd*bit(14,1)} 84u {vddd*bit(14,1)} 84.002u {vddd*bit(15,1)})
Rc1 c1_s code1 100
Vc0 c0_s 0 PWL(0 {vddd*bit(0,0)} 14u {vddd*bit(0,0)} 14.002u {vddd*bit(1,0)} 19u {vddd*bit(1,0)} 19.002u {vddd*bit(2,0)} 24u {vddd*bit(2,0)} 24.002u {vddd*bit(3,0)} 29u {vddd*bit(3,0)} 29.002u {vddd*bit(4,0)} 34u {vddd*bit(4,0)} 34.002u {vddd*bit(5,0)} 39u {vddd*bit(5,0)} 39.002u {vddd*bit(6,0)} 44u {vddd*bit(6,0)} 44.002u {vddd*bit(7,0)} 49u {vddd*bit(7,0)} 49.002u {vddd*bit(8,0)} 54u {vddd*bit(8,0)} 54.002u {vddd*bit(9,0)} 59u {vddd*bit(9,0)} 59.002u {vddd*bit(10,0)} 64u {vddd*bit(10,0)} 64.002u {vddd*bit(11,0)} 69u {vddd*bit(11,0)} 69.002u {vddd*bit(12,0)} 74u {vddd*bit(12,0)} 74.002u {vddd*bit(13,0)} 79u {vddd*bit(13,0)} 79.002u {vddd*bit(14,0)} 84u {vddd*bit(14,0)} 84.002u {vddd*bit(15,0)})
Rc0 c0_s code0 100
.control
save light
tran 5n 89u 0 20n
meas tran i0 avg v(light) from=13u to=14u
meas tran i1 avg v(light) from=18u to=19u
meas tran i2 avg v(light) from=23u to=24u
meas tran i3 avg v(light) from=28u to=29u
meas tran i4 avg v(light) from=33u to=34u
meas tran i5 avg v(light) from=38u to=39u
meas tran i6 avg v(light) from=43u to=44u
meas tran i7 avg v(light) from=48u to=49u
meas tran i8 avg v(light) from=53u to=54u
meas tran i9 avg v(light) from=58u to=59u
meas tran i10 avg v(light) from=63u to=64u
meas tran i11 avg v(light) from=68u to=69u
meas tran i12 avg v(light) from=73u to=74u
meas tran i13 avg v(light) from=78u to=79u
meas tran i14 avg v(light) from=83u to=84u
meas tran i15 avg v(light) from=88u to=89u
let inl = 0
let e1 = abs(i1 / (i0 + (i15 - i0) * 1 / 15) - 1) * 100
let inl = max(inl, e1)
let e2 = abs(i2 / (i0 + (i15 - i0) * 2 / 15) - 1) * 100
let inl = max(inl, e2)
let e3 = abs(i3 / (i0 + (i15 - i0) * 3 / 15) - 1) * 100
let inl = max(inl, e3)
let e4 = abs(i4 / (i0 + (i15 - i0) * 4 / 15) - 1) * 100
let inl = max(inl, e4)
let e5 = abs(i5 / (i0 + (i15 - i0) * 5 / 15) - 1) * 100
let inl = max(inl, e5)
let e6 = abs(i6 / (i0 + (i15 - i0) * 6 / 15) - 1) * 100
let inl = max(inl, e6)
let e7 = abs(i7 / (i0 + (i15 - i0) * 7 / 15) - 1) * 100
let inl = max(inl, e7)
let e8 = abs(i8 / (i0 + (i15 - i0) * 8 / 15) - 1) * 100
let inl = max(inl, e8)
let e9 = abs(i9 / (i0 + (i15 - i0) * 9 / 15) - 1) * 100
let inl = max(inl, e9)
let e10 = abs(i10 / (i0 + (i15 - i0) * 10 / 15) - 1) * 100
let inl = max(inl, e10)
let e11 = abs(i11 / (i0 + (i15 - i0) * 11 / 15) - 1) * 100
let inl = max(inl, e11)
let e12 = abs(i12 / (i0 + (i15 - i0) * 12 / 15) - 1) * 100
let inl = max(inl, e12)
let e13 = abs(i13 / (i0 + (i15 - i0) * 13 / 15) - 1) * 100
let inl = max(inl, e13)
let e14 = abs(i14 / (i0 + (i15 - i0) * 14 / 15) - 1) * 100
let inl = max(inl, e14)
let u0 = 1000 * i0
echo "imon_c0_ua = $&u0"
let u1 = 1000 * i1
echo "imon_c1_ua = $&u1"
let u2 = 1000 * i2
echo "imon_c2_ua = $&u2"
let u3 = 1000 * i3
echo "imon_c3_ua = $&u3"
let u4 = 1000 * i4
echo "imon_c4_ua = $&u4"
let u5 = 1000 * i5
echo "imon_c5_ua = $&u5"
let u6 = 1000 * i6
echo "imon_c6_ua = $&u6"
let u7 = 1000 * i7
echo "imon_c7_ua = $&u7"
let u8 = 1000 * i8
echo "imon_c8_ua = $&u8"
let u9 = 1000 * i9
echo "imon_c9_ua = $&u9"
let u10 = 1000 * i10
echo "imon_c10_ua = $&u10"
let u11 = 1000 * i11
echo "imon_c11_ua = $&u11"
let u12 = 1000 * i12
echo "imon_c12_ua = $&u12"
let u13 = 1000 * i13
echo "imon_c13_ua = $&u13"
let u14 = 1000 * i14
echo "imon_c14_ua = $&u14"
let u15 = 1000 * i15
echo "imon_c15_ua = $&u15"
echo "inl_pct = $&inl"
.endc
.end

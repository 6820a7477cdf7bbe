* trim lines from bench sources, leg k on while the code exceeds k; the control blocks alter vcode
* the high level is the supply itself, as from logic on vdd: lines held at vdd while the supply
* ramps from 0 left the operating point at t = 0 to ngspice's transient fallback
vcode trim_code 0 {code}
btrim0 trim_n0 0 v = v(trim_code) > 0.5 ? 0 : v(vdd)
btrim1 trim_n1 0 v = v(trim_code) > 1.5 ? 0 : v(vdd)
btrim2 trim_n2 0 v = v(trim_code) > 2.5 ? 0 : v(vdd)
btrim3 trim_n3 0 v = v(trim_code) > 3.5 ? 0 : v(vdd)
btrim4 trim_n4 0 v = v(trim_code) > 4.5 ? 0 : v(vdd)
btrim5 trim_n5 0 v = v(trim_code) > 5.5 ? 0 : v(vdd)
btrim6 trim_n6 0 v = v(trim_code) > 6.5 ? 0 : v(vdd)
btrim7 trim_n7 0 v = v(trim_code) > 7.5 ? 0 : v(vdd)
btrim8 trim_n8 0 v = v(trim_code) > 8.5 ? 0 : v(vdd)
btrim9 trim_n9 0 v = v(trim_code) > 9.5 ? 0 : v(vdd)
btrim10 trim_n10 0 v = v(trim_code) > 10.5 ? 0 : v(vdd)
btrim11 trim_n11 0 v = v(trim_code) > 11.5 ? 0 : v(vdd)
btrim12 trim_n12 0 v = v(trim_code) > 12.5 ? 0 : v(vdd)
btrim13 trim_n13 0 v = v(trim_code) > 13.5 ? 0 : v(vdd)
btrim14 trim_n14 0 v = v(trim_code) > 14.5 ? 0 : v(vdd)
btrim15 trim_n15 0 v = v(trim_code) > 15.5 ? 0 : v(vdd)
btrim16 trim_n16 0 v = v(trim_code) > 16.5 ? 0 : v(vdd)
btrim17 trim_n17 0 v = v(trim_code) > 17.5 ? 0 : v(vdd)
btrim18 trim_n18 0 v = v(trim_code) > 18.5 ? 0 : v(vdd)
btrim19 trim_n19 0 v = v(trim_code) > 19.5 ? 0 : v(vdd)
btrim20 trim_n20 0 v = v(trim_code) > 20.5 ? 0 : v(vdd)
btrim21 trim_n21 0 v = v(trim_code) > 21.5 ? 0 : v(vdd)
btrim22 trim_n22 0 v = v(trim_code) > 22.5 ? 0 : v(vdd)
btrim23 trim_n23 0 v = v(trim_code) > 23.5 ? 0 : v(vdd)

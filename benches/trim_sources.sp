* trim lines from fixed sources, leg k on when code > k; the control blocks alter them
vtrim0 trim_n0 0 {code > 0 ? 0 : vdd}
vtrim1 trim_n1 0 {code > 1 ? 0 : vdd}
vtrim2 trim_n2 0 {code > 2 ? 0 : vdd}
vtrim3 trim_n3 0 {code > 3 ? 0 : vdd}
vtrim4 trim_n4 0 {code > 4 ? 0 : vdd}
vtrim5 trim_n5 0 {code > 5 ? 0 : vdd}
vtrim6 trim_n6 0 {code > 6 ? 0 : vdd}
vtrim7 trim_n7 0 {code > 7 ? 0 : vdd}
vtrim8 trim_n8 0 {code > 8 ? 0 : vdd}
vtrim9 trim_n9 0 {code > 9 ? 0 : vdd}
vtrim10 trim_n10 0 {code > 10 ? 0 : vdd}
vtrim11 trim_n11 0 {code > 11 ? 0 : vdd}
vtrim12 trim_n12 0 {code > 12 ? 0 : vdd}
vtrim13 trim_n13 0 {code > 13 ? 0 : vdd}
vtrim14 trim_n14 0 {code > 14 ? 0 : vdd}
vtrim15 trim_n15 0 {code > 15 ? 0 : vdd}
vtrim16 trim_n16 0 {code > 16 ? 0 : vdd}
vtrim17 trim_n17 0 {code > 17 ? 0 : vdd}
vtrim18 trim_n18 0 {code > 18 ? 0 : vdd}
vtrim19 trim_n19 0 {code > 19 ? 0 : vdd}
vtrim20 trim_n20 0 {code > 20 ? 0 : vdd}
vtrim21 trim_n21 0 {code > 21 ? 0 : vdd}
vtrim22 trim_n22 0 {code > 22 ? 0 : vdd}
vtrim23 trim_n23 0 {code > 23 ? 0 : vdd}

* Starting guess for the operating point: the idle state of the extracted core, both inputs low,
* as the operating point of the offset bench at tt and code 12 gave it, rounded, with the rails
* written as 0 and 1.2 V at every corner. Without it ngspice's direct iteration does not converge on
* the core and falls back to gmin stepping, about 320 iterations before every transient; with it the
* operating point took 20 and came out the same, and the trimmed deck at tt gave the same edges in
* 102 s of CPU time instead of 140 s. A nodeset is released once the iteration converges, so it does
* not change the solution.
* The names are those of the extracted core under the fixture's xdut. A run on the schematic core
* (signoff sim --schematic) warns that these nodes do not exist, ignores them and falls back to gmin
* stepping. Plain numbers, one node a line: ngspice stops on a nodeset of a missing node whose value
* is a parameter such as {vdd}.
.nodeset v(xdut.xcore.k_a)=0.632
.nodeset v(xdut.xcore.k_b)=0.633
.nodeset v(xdut.xcore.r_a)=1.2
.nodeset v(xdut.xcore.r_b)=1.2
.nodeset v(xdut.xcore.s_a)=1.2
.nodeset v(xdut.xcore.s_b)=1.2
.nodeset v(xdut.xcore.xfog_a_d1)=1.2
.nodeset v(xdut.xcore.xfog_b_d1)=1.2
.nodeset v(xdut.xcore.xfog_a_dn)=0
.nodeset v(xdut.xcore.xfog_b_dn)=0
.nodeset v(xdut.xcore.xfog_a_kd)=0.632
.nodeset v(xdut.xcore.xfog_b_kd)=0.633
.nodeset v(xdut.xcore.xfog_a_kr1)=0.401
.nodeset v(xdut.xcore.xfog_b_kr1)=0.402
.nodeset v(xdut.xcore.xfog_a_kr2)=0.245
.nodeset v(xdut.xcore.xfog_b_kr2)=0.245
.nodeset v(xdut.xcore.xfog_a_kr3)=0.115
.nodeset v(xdut.xcore.xfog_b_kr3)=0.115
.nodeset v(xdut.xcore.xfog_a_ng)=0
.nodeset v(xdut.xcore.xfog_b_ng)=0
.nodeset v(xdut.xcore.xfog_a_nh)=0.0421
.nodeset v(xdut.xcore.xfog_b_nh)=0.0421
.nodeset v(xdut.xcore.xfog_a_nn)=0
.nodeset v(xdut.xcore.xfog_b_nn)=0
.nodeset v(xdut.xcore.xfog_a_nw)=0
.nodeset v(xdut.xcore.xfog_b_nw)=0
.nodeset v(xdut.xcore.xfog_a_nx)=1.06
.nodeset v(xdut.xcore.xfog_b_nx)=1.07
.nodeset v(xdut.xcore.xfog_a_q)=1.2
.nodeset v(xdut.xcore.xfog_b_q)=1.2
.nodeset v(xdut.xcore.xfog_a_rh)=1.2
.nodeset v(xdut.xcore.xfog_b_rh)=1.2
.nodeset v(xdut.xcore.xfog_a_rh_n)=0
.nodeset v(xdut.xcore.xfog_b_rh_n)=0
.nodeset v(xdut.xcore.xfog_a_rl)=0
.nodeset v(xdut.xcore.xfog_b_rl)=0
.nodeset v(xdut.xcore.xfog_a_sh)=1.2
.nodeset v(xdut.xcore.xfog_b_sh)=1.2
.nodeset v(xdut.xcore.xfog_a_sh_n)=0
.nodeset v(xdut.xcore.xfog_b_sh_n)=0
.nodeset v(xdut.xcore.xfog_a_shi)=1.2
.nodeset v(xdut.xcore.xfog_b_shi)=1.2
.nodeset v(xdut.xcore.xfog_a_x1)=0
.nodeset v(xdut.xcore.xfog_b_x1)=0
.nodeset v(xdut.xcore.xfog_a_x_n)=0
.nodeset v(xdut.xcore.xfog_b_x_n)=0
.nodeset v(xdut.xcore.xfog_a_xx1)=0
.nodeset v(xdut.xcore.xfog_b_xx1)=0
.nodeset v(xdut.xcore.xfog_a_xx2)=0
.nodeset v(xdut.xcore.xfog_b_xx2)=0
.nodeset v(xdut.xcore.xfog_a_xx3)=1.2
.nodeset v(xdut.xcore.xfog_b_xx3)=1.2
.nodeset v(xdut.xcore.xfog_a_xx4)=0.201
.nodeset v(xdut.xcore.xfog_b_xx4)=0.184
.nodeset v(xdut.xcore.xfog_a_y_b)=1.2
.nodeset v(xdut.xcore.xfog_b_y_b)=1.2

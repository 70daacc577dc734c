RUFEL dtc_mismatch bench: the DTC core's unit currents, CG1's current, its node capacitance and threshold (one seed)
* scripts/dtc_mismatch.tcl writes the corner's header and the cells dtc and iref after this
* title line, each device's delvtrand pinned to the value that this seed draws for it in the
* DTC bench's circuit (bench/dtc.sp, mm = 1), so that these numbers belong to the same mismatch
* as a transistor run of that deck with the same seed. It fills the fields in at-signs.
* The core with its bias, its inputs held by sources: pch high closes every CG0 switch
* (g_i = not(pch_e*th_i + pch) = 0), rst low keeps the reset off, in_dtc low or high steers CG1
* off or onto the charge node q, and q itself is held by Vq and swept 0..VMAX. It writes
*   dc_cg1off.txt  per point: ia, every current into q with CG0 on and CG1 off (Vq's current,
*                  A); xb, the first inverter's output (the threshold detector, V); iu0..iu15,
*                  each unit's current into q (minus its switch's drain-source current, A)
*   dc_cg1on.txt   per point: ib, every current into q with CG1 on too (A)
*   ac_c.txt       per line: V, q's small-signal capacitance at V (C, the switches' and
*                  inverter's parasitics and the drain nodes of the closed units), from 100 MHz,
*                  F, at each voltage of CVLIST
* CG1's current is ib - ia; what flows into q besides the units with CG1 off (the leakage of
* CG1's open switch and of the reset device) is ia - sum(iu).
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Rne en enr 1k
Xiref vdd 0 enr vbp iref
Vpe pch_e 0 0
Vp pch 0 {vdd}
Vin in_dtc 0 0
Vrs rst 0 0
Vcl clr 0 0
Vt0 th0 0 0
Vt1 th1 0 0
Vt2 th2 0 0
Vt3 th3 0 0
Vt4 th4 0 0
Vt5 th5 0 0
Vt6 th6 0 0
Vt7 th7 0 0
Vt8 th8 0 0
Vt9 th9 0 0
Vt10 th10 0 0
Vt11 th11 0 0
Vt12 th12 0 0
Vt13 th13 0 0
Vt14 th14 0 0
Xdtc vdd 0 vbp pch_e pch in_dtc th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13
+ th14 dtc_out rst clr xing dtc
* dtc_out's load as on the DTC bench (no part in DC)
Cld dtc_out 0 1f
* q held; ac 1 for the capacitance
Vq xdtc.q 0 dc 0 ac 1
.option rshunt=1e9
.csparam vddc={vdd}
.control
set wr_singlescale
set wr_vecnames
save i(vq) v(xdtc.xb) @SAVES@
* CG0 on, CG1 off: columns Vq (the sweep), ia, xb, iu0..iu15
dc vq 0 @VMAX@ @VSTEP@
let ia = i(vq)
let xb = v(xdtc.xb)
@UNITS@
wrdata dc_cg1off.txt ia xb @UNITVECS@
* CG1 on: columns Vq, ib
alter vin dc=$&vddc
dc vq 0 @VMAX@ @VSTEP@
let ib = i(vq)
wrdata dc_cg1on.txt ib
* q's capacitance at each of @CVLIST@ V, everything on: lines "V C" in ac_c.txt (a shell
* variable for the voltage: each ac run makes its own plot)
echo "# v c" > ac_c.txt
foreach vk @CVLIST@
  alter vq dc=$vk
  ac lin 1 1e8 1e8
  let cc = -imag(i(vq))/(2*pi*1e8)
  echo "$vk $&cc" >> ac_c.txt
end
.endc
.end

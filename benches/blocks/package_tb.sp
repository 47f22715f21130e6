package impedance at vddq
* cells: analog/package.sp
Vboard vddq_board 0 {vdd}
Xpackage vddq_board vddq 0 package

* 1 A of AC into vddq, so vm(vddq) reads ohms
Iprobe 0 vddq dc 0 ac 1

.control
ac dec 400 10meg 20g
meas ac z_peak max vm(vddq)
meas ac f_peak max_at vm(vddq)
meas ac z_low find vm(vddq) at=10meg
meas ac z_8g find vm(vddq) at=8g
.endc
.end

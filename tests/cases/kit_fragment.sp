* small kit-style netlist for the kit cell extraction tests
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_INVx1%A VSS A PM_INVx1%A
.ends

.subckt PM_INVx1%A VSS A
c1 A VSS 0.01f
.ends

.subckt BUFx2_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends

.subckt NAND2x1_ASAP7_75t_R VSS VDD A B Y
M0 Y A n1 VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 n1 B VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_NAND2%Y VSS Y
+ PM_NAND2%Y
.ends

.subckt PM_NAND2%Y VSS Y
c1 Y VSS 0.02f
.ends

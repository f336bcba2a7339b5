* Delay per code on known edges
* Written by tests/cases/delay_codes.py. ck_dl follows ckp by 800 + 150 k ps at code k,
* so code 15 lags by 3050 ps, more than a period. The select register takes Gray(k)
* 100 ps after the fall before the first high phase of code k, and codes 1 to 14 hold
* for one or two phases in turn, as dcode steps of 1.5 periods leave them. The q1 tail
* turns on 120 ps after each ck_dl rise, and the lock wait is one period.
.param code_start=2.5n
Vdd vdd 0 1.2
Vckp ckp 0 pulse(0.4 0 0.2n 100p 100p 1150p 2500p)
Vck_dl ck_dl 0 pwl(
+ 0.000n 1.2 1.030n 1.2 1.070n 0 2.280n 0 2.320n 1.2 3.530n 1.2 3.570n 0 4.780n 0
+ 4.820n 1.2 6.030n 1.2 6.070n 0 7.430n 0 7.470n 1.2 8.680n 1.2 8.720n 0 10.080n 0
+ 10.120n 1.2 11.330n 1.2 11.370n 0 12.580n 0 12.620n 1.2 13.830n 1.2 13.870n 0 15.230n 0
+ 15.270n 1.2 16.480n 1.2 16.520n 0 17.880n 0 17.920n 1.2 19.130n 1.2 19.170n 0 20.380n 0
+ 20.420n 1.2 21.630n 1.2 21.670n 0 23.030n 0 23.070n 1.2 24.280n 1.2 24.320n 0 25.680n 0
+ 25.720n 1.2 26.930n 1.2 26.970n 0 28.180n 0 28.220n 1.2 29.430n 1.2 29.470n 0 30.830n 0
+ 30.870n 1.2 32.080n 1.2 32.120n 0 33.480n 0 33.520n 1.2 34.730n 1.2 34.770n 0 35.980n 0
+ 36.020n 1.2 37.230n 1.2 37.270n 0 38.630n 0 38.670n 1.2 39.880n 1.2 39.920n 0 41.280n 0
+ 41.320n 1.2 42.530n 1.2 42.570n 0 43.780n 0 43.820n 1.2 45.030n 1.2 45.070n 0 46.430n 0
+ 46.470n 1.2 47.680n 1.2 47.720n 0 49.080n 0 49.120n 1.2 50.330n 1.2 50.370n 0 51.580n 0
+ 51.620n 1.2 52.830n 1.2 52.870n 0 54.230n 0 54.270n 1.2 55.480n 1.2 55.520n 0 56.880n 0
+ 56.920n 1.2 58.130n 1.2 58.170n 0 59.380n 0 59.420n 1.2 60.630n 1.2 60.670n 0 62.030n 0
+ 62.070n 1.2 63.280n 1.2 63.320n 0 64.530n 0 64.570n 1.2 65.780n 1.2 65.820n 0 70.000n 0)
.subckt select vss
Vreg0 reg0 vss pwl(
+ 0.000n 0 6.150n 0 6.200n 1.2 8.800n 1.2 8.850n 1.2 13.950n 1.2 14.000n 0 16.600n 0
+ 16.650n 0 21.750n 0 21.800n 1.2 24.400n 1.2 24.450n 1.2 29.550n 1.2 29.600n 0 32.200n 0
+ 32.250n 0 37.350n 0 37.400n 1.2 40.000n 1.2 40.050n 1.2 45.150n 1.2 45.200n 0 47.800n 0
+ 47.850n 0 52.950n 0 53.000n 1.2 55.600n 1.2 55.650n 1.2 60.750n 1.2 60.800n 0 70.000n 0)
Vreg1 reg1 vss pwl(
+ 0.000n 0 6.150n 0 6.200n 0 8.800n 0 8.850n 1.2 13.950n 1.2 14.000n 1.2 16.600n 1.2
+ 16.650n 1.2 21.750n 1.2 21.800n 1.2 24.400n 1.2 24.450n 0 29.550n 0 29.600n 0 32.200n 0
+ 32.250n 0 37.350n 0 37.400n 0 40.000n 0 40.050n 1.2 45.150n 1.2 45.200n 1.2 47.800n 1.2
+ 47.850n 1.2 52.950n 1.2 53.000n 1.2 55.600n 1.2 55.650n 0 60.750n 0 60.800n 0 70.000n 0)
Vreg2 reg2 vss pwl(
+ 0.000n 0 6.150n 0 6.200n 0 8.800n 0 8.850n 0 13.950n 0 14.000n 0 16.600n 0
+ 16.650n 1.2 21.750n 1.2 21.800n 1.2 24.400n 1.2 24.450n 1.2 29.550n 1.2 29.600n 1.2 32.200n 1.2
+ 32.250n 1.2 37.350n 1.2 37.400n 1.2 40.000n 1.2 40.050n 1.2 45.150n 1.2 45.200n 1.2 47.800n 1.2
+ 47.850n 0 52.950n 0 53.000n 0 55.600n 0 55.650n 0 60.750n 0 60.800n 0 70.000n 0)
Vreg3 reg3 vss pwl(
+ 0.000n 0 6.150n 0 6.200n 0 8.800n 0 8.850n 0 13.950n 0 14.000n 0 16.600n 0
+ 16.650n 0 21.750n 0 21.800n 0 24.400n 0 24.450n 0 29.550n 0 29.600n 0 32.200n 0
+ 32.250n 1.2 37.350n 1.2 37.400n 1.2 40.000n 1.2 40.050n 1.2 45.150n 1.2 45.200n 1.2 47.800n 1.2
+ 47.850n 1.2 52.950n 1.2 53.000n 1.2 55.600n 1.2 55.650n 1.2 60.750n 1.2 60.800n 1.2 70.000n 1.2)
.ends select
Xdl 0 select
.subckt stand_in_sampler vss
Vclk1 clk1 vss pwl(
+ 0.000n 1.2 2.400n 1.2 2.440n 0 3.650n 0 3.690n 1.2 4.900n 1.2 4.940n 0 6.150n 0
+ 6.190n 1.2 7.550n 1.2 7.590n 0 8.800n 0 8.840n 1.2 10.200n 1.2 10.240n 0 11.450n 0
+ 11.490n 1.2 12.700n 1.2 12.740n 0 13.950n 0 13.990n 1.2 15.350n 1.2 15.390n 0 16.600n 0
+ 16.640n 1.2 18.000n 1.2 18.040n 0 19.250n 0 19.290n 1.2 20.500n 1.2 20.540n 0 21.750n 0
+ 21.790n 1.2 23.150n 1.2 23.190n 0 24.400n 0 24.440n 1.2 25.800n 1.2 25.840n 0 27.050n 0
+ 27.090n 1.2 28.300n 1.2 28.340n 0 29.550n 0 29.590n 1.2 30.950n 1.2 30.990n 0 32.200n 0
+ 32.240n 1.2 33.600n 1.2 33.640n 0 34.850n 0 34.890n 1.2 36.100n 1.2 36.140n 0 37.350n 0
+ 37.390n 1.2 38.750n 1.2 38.790n 0 40.000n 0 40.040n 1.2 41.400n 1.2 41.440n 0 42.650n 0
+ 42.690n 1.2 43.900n 1.2 43.940n 0 45.150n 0 45.190n 1.2 46.550n 1.2 46.590n 0 47.800n 0
+ 47.840n 1.2 49.200n 1.2 49.240n 0 50.450n 0 50.490n 1.2 51.700n 1.2 51.740n 0 52.950n 0
+ 52.990n 1.2 54.350n 1.2 54.390n 0 55.600n 0 55.640n 1.2 57.000n 1.2 57.040n 0 58.250n 0
+ 58.290n 1.2 59.500n 1.2 59.540n 0 60.750n 0 60.790n 1.2 62.150n 1.2 62.190n 0 63.400n 0
+ 63.440n 1.2 64.650n 1.2 64.690n 0 65.900n 0 65.940n 1.2 70.000n 1.2)
.ends stand_in_sampler
Xsmp 0 stand_in_sampler
.end

* Delay per code on known edges
* ck_dl follows ckp by 800 + 150 k ps at code k, so code 15 lags by 3050 ps, more than a
* period. The select register takes Gray(k) 100 ps after the fall before the two high
* phases of code k.
Vdd vdd 0 1.2
Vckp ckp 0 pulse(0.4 0 0.2n 100p 100p 1150p 2500p)
Vck_dl ck_dl 0 pwl(
+ 0.000n 1.2 1.030n 1.2 1.070n 0 2.280n 0 2.320n 1.2 3.530n 1.2 3.570n 0 4.780n 0
+ 4.820n 1.2 6.030n 1.2 6.070n 0 7.430n 0 7.470n 1.2 8.680n 1.2 8.720n 0 9.930n 0
+ 9.970n 1.2 11.180n 1.2 11.220n 0 12.580n 0 12.620n 1.2 13.830n 1.2 13.870n 0 15.080n 0
+ 15.120n 1.2 16.330n 1.2 16.370n 0 17.730n 0 17.770n 1.2 18.980n 1.2 19.020n 0 20.230n 0
+ 20.270n 1.2 21.480n 1.2 21.520n 0 22.880n 0 22.920n 1.2 24.130n 1.2 24.170n 0 25.380n 0
+ 25.420n 1.2 26.630n 1.2 26.670n 0 28.030n 0 28.070n 1.2 29.280n 1.2 29.320n 0 30.530n 0
+ 30.570n 1.2 31.780n 1.2 31.820n 0 33.180n 0 33.220n 1.2 34.430n 1.2 34.470n 0 35.680n 0
+ 35.720n 1.2 36.930n 1.2 36.970n 0 38.330n 0 38.370n 1.2 39.580n 1.2 39.620n 0 40.830n 0
+ 40.870n 1.2 42.080n 1.2 42.120n 0 43.480n 0 43.520n 1.2 44.730n 1.2 44.770n 0 45.980n 0
+ 46.020n 1.2 47.230n 1.2 47.270n 0 48.630n 0 48.670n 1.2 49.880n 1.2 49.920n 0 51.130n 0
+ 51.170n 1.2 52.380n 1.2 52.420n 0 53.780n 0 53.820n 1.2 55.030n 1.2 55.070n 0 56.280n 0
+ 56.320n 1.2 57.530n 1.2 57.570n 0 58.930n 0 58.970n 1.2 60.180n 1.2 60.220n 0 61.430n 0
+ 61.470n 1.2 62.680n 1.2 62.720n 0 64.080n 0 64.120n 1.2 65.330n 1.2 65.370n 0 66.580n 0
+ 66.620n 1.2 67.830n 1.2 67.870n 0 69.230n 0 69.270n 1.2 70.480n 1.2 70.520n 0 71.730n 0
+ 71.770n 1.2 72.980n 1.2 73.020n 0 74.380n 0 74.420n 1.2 75.630n 1.2 75.670n 0 76.880n 0
+ 76.920n 1.2 78.130n 1.2 78.170n 0 79.530n 0 79.570n 1.2 80.780n 1.2 80.820n 0 82.030n 0
+ 82.070n 1.2 83.280n 1.2 83.320n 0 85.000n 0)
.subckt select vss
Vreg0 reg0 vss pwl(
+ 0.000n 0 6.125n 0 6.175n 1.2 11.275n 1.2 11.325n 1.2 16.425n 1.2 16.475n 0 21.575n 0
+ 21.625n 0 26.725n 0 26.775n 1.2 31.875n 1.2 31.925n 1.2 37.025n 1.2 37.075n 0 42.175n 0
+ 42.225n 0 47.325n 0 47.375n 1.2 52.475n 1.2 52.525n 1.2 57.625n 1.2 57.675n 0 62.775n 0
+ 62.825n 0 67.925n 0 67.975n 1.2 73.075n 1.2 73.125n 1.2 78.225n 1.2 78.275n 0 85.000n 0)
Vreg1 reg1 vss pwl(
+ 0.000n 0 6.125n 0 6.175n 0 11.275n 0 11.325n 1.2 16.425n 1.2 16.475n 1.2 21.575n 1.2
+ 21.625n 1.2 26.725n 1.2 26.775n 1.2 31.875n 1.2 31.925n 0 37.025n 0 37.075n 0 42.175n 0
+ 42.225n 0 47.325n 0 47.375n 0 52.475n 0 52.525n 1.2 57.625n 1.2 57.675n 1.2 62.775n 1.2
+ 62.825n 1.2 67.925n 1.2 67.975n 1.2 73.075n 1.2 73.125n 0 78.225n 0 78.275n 0 85.000n 0)
Vreg2 reg2 vss pwl(
+ 0.000n 0 6.125n 0 6.175n 0 11.275n 0 11.325n 0 16.425n 0 16.475n 0 21.575n 0
+ 21.625n 1.2 26.725n 1.2 26.775n 1.2 31.875n 1.2 31.925n 1.2 37.025n 1.2 37.075n 1.2 42.175n 1.2
+ 42.225n 1.2 47.325n 1.2 47.375n 1.2 52.475n 1.2 52.525n 1.2 57.625n 1.2 57.675n 1.2 62.775n 1.2
+ 62.825n 0 67.925n 0 67.975n 0 73.075n 0 73.125n 0 78.225n 0 78.275n 0 85.000n 0)
Vreg3 reg3 vss pwl(
+ 0.000n 0 6.125n 0 6.175n 0 11.275n 0 11.325n 0 16.425n 0 16.475n 0 21.575n 0
+ 21.625n 0 26.725n 0 26.775n 0 31.875n 0 31.925n 0 37.025n 0 37.075n 0 42.175n 0
+ 42.225n 1.2 47.325n 1.2 47.375n 1.2 52.475n 1.2 52.525n 1.2 57.625n 1.2 57.675n 1.2 62.775n 1.2
+ 62.825n 1.2 67.925n 1.2 67.975n 1.2 73.075n 1.2 73.125n 1.2 78.225n 1.2 78.275n 1.2 85.000n 1.2)
.ends select
Xdl 0 select
.end

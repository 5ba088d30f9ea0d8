cal_cmp: trip point in each mode, decision and zeroing margins, idle current
.include spice/cal_rep.sp
.include spice/cal_cmp.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VSS vss 0 0
VDD vdd 0 {vdd}
VDDI vddi 0 {vdd}   ; the idle replica, apart from the block's idle current

* phases as tx_cal's flops give them: 1 kohm, 100 ps edges
Vphi1 phi1_s vss PWL(0 0 2.0000n 0 2.1000n {vdd} 55.3333n {vdd} 55.4333n 0 145.3333n 0 145.4333n {vdd} 198.6667n {vdd} 198.7667n 0 288.6667n 0 288.7667n {vdd} 342.0000n {vdd} 342.1000n 0 432.0000n 0 432.1000n {vdd} 485.3333n {vdd} 485.4333n 0 575.3333n 0 575.4333n {vdd} 628.6667n {vdd} 628.7667n 0 718.6667n 0 718.7667n {vdd} 772.0000n {vdd} 772.1000n 0 862.0000n 0 862.1000n {vdd} 915.3333n {vdd} 915.4333n 0 1005.3333n 0 1005.4333n {vdd} 1058.6667n {vdd} 1058.7667n 0 1148.6667n 0 1148.7667n {vdd} 1202.0000n {vdd} 1202.1000n 0 1292.0000n 0 1292.1000n {vdd} 1345.3333n {vdd} 1345.4333n 0 1435.3333n 0 1435.4333n {vdd} 1488.6667n {vdd} 1488.7667n 0 1578.6667n 0 1578.7667n {vdd} 1632.0000n {vdd} 1632.1000n 0 1722.0000n 0 1722.1000n {vdd} 1775.3333n {vdd} 1775.4333n 0 1865.3333n 0 1865.4333n {vdd} 1918.6667n {vdd} 1918.7667n 0 2008.6667n 0 2008.7667n {vdd} 2062.0000n {vdd} 2062.1000n 0 2152.0000n 0 2152.1000n {vdd} 2205.3333n {vdd} 2205.4333n 0 2295.3333n 0 2295.4333n {vdd} 2348.6667n {vdd} 2348.7667n 0 2438.6667n 0 2438.7667n {vdd} 2492.0000n {vdd} 2492.1000n 0 2582.0000n 0 2582.1000n {vdd} 2635.3333n {vdd} 2635.4333n 0 2725.3333n 0 2725.4333n {vdd} 2778.6667n {vdd} 2778.7667n 0 2868.6667n 0 2868.7667n {vdd} 2922.0000n {vdd} 2922.1000n 0 3012.0000n 0 3012.1000n {vdd} 3065.3333n {vdd} 3065.4333n 0 3155.3333n 0 3155.4333n {vdd} 3208.6667n {vdd} 3208.7667n 0 3298.6667n 0 3298.7667n {vdd} 3352.0000n {vdd} 3352.1000n 0 3442.0000n 0 3442.1000n {vdd} 3495.3333n {vdd} 3495.4333n 0 3585.3333n 0 3585.4333n {vdd} 3638.6667n {vdd} 3638.7667n 0 3728.6667n 0 3728.7667n {vdd} 3782.0000n {vdd} 3782.1000n 0 3872.0000n 0 3872.1000n {vdd} 3925.3333n {vdd} 3925.4333n 0 4015.3333n 0 4015.4333n {vdd} 4068.6667n {vdd} 4068.7667n 0 4158.6667n 0 4158.7667n {vdd} 4212.0000n {vdd} 4212.1000n 0 4302.0000n 0 4302.1000n {vdd} 4355.3333n {vdd} 4355.4333n 0 4445.3333n 0 4445.4333n {vdd} 4498.6667n {vdd} 4498.7667n 0 4588.6667n 0 4588.7667n {vdd} 4642.0000n {vdd} 4642.1000n 0 4732.0000n 0 4732.1000n {vdd} 4785.3333n {vdd} 4785.4333n 0 4875.3333n 0 4875.4333n {vdd} 4928.6667n {vdd} 4928.7667n 0 5018.6667n 0 5018.7667n {vdd} 5072.0000n {vdd} 5072.1000n 0 5162.0000n 0 5162.1000n {vdd} 5215.3333n {vdd} 5215.4333n 0 5305.3333n 0 5305.4333n {vdd} 5358.6667n {vdd} 5358.7667n 0 5448.6667n 0 5448.7667n {vdd} 5502.0000n {vdd} 5502.1000n 0 5592.0000n 0 5592.1000n {vdd} 5645.3333n {vdd} 5645.4333n 0 5735.3333n 0 5735.4333n {vdd} 5788.6667n {vdd} 5788.7667n 0 5878.6667n 0 5878.7667n {vdd} 5932.0000n {vdd} 5932.1000n 0 6022.0000n 0 6022.1000n {vdd} 6075.3333n {vdd} 6075.4333n 0 6165.3333n 0 6165.4333n {vdd} 6218.6667n {vdd} 6218.7667n 0 6308.6667n 0 6308.7667n {vdd} 6362.0000n {vdd} 6362.1000n 0 6452.0000n 0 6452.1000n {vdd} 6505.3333n {vdd} 6505.4333n 0 6595.3333n 0 6595.4333n {vdd} 6648.6667n {vdd} 6648.7667n 0 6738.6667n 0 6738.7667n {vdd} 6792.0000n {vdd} 6792.1000n 0 6882.0000n 0 6882.1000n {vdd} 6935.3333n {vdd} 6935.4333n 0 7025.3333n 0 7025.4333n {vdd} 7078.6667n {vdd} 7078.7667n 0 7168.6667n 0 7168.7667n {vdd} 7222.0000n {vdd} 7222.1000n 0 7312.0000n 0 7312.1000n {vdd} 7365.3333n {vdd} 7365.4333n 0 7455.3333n 0 7455.4333n {vdd} 7508.6667n {vdd} 7508.7667n 0 7598.6667n 0 7598.7667n {vdd} 7652.0000n {vdd} 7652.1000n 0 7742.0000n 0 7742.1000n {vdd} 7795.3333n {vdd} 7795.4333n 0 7885.3333n 0 7885.4333n {vdd} 7938.6667n {vdd} 7938.7667n 0 8028.6667n 0 8028.7667n {vdd} 8082.0000n {vdd} 8082.1000n 0 8172.0000n 0 8172.1000n {vdd} 8225.3333n {vdd} 8225.4333n 0 8315.3333n 0 8315.4333n {vdd} 8368.6667n {vdd} 8368.7667n 0 8458.6667n 0 8458.7667n {vdd} 8512.0000n {vdd} 8512.1000n 0 8602.0000n 0 8602.1000n {vdd} 8655.3333n {vdd} 8655.4333n 0 8745.3333n 0 8745.4333n {vdd} 8798.6667n {vdd} 8798.7667n 0 8888.6667n 0 8888.7667n {vdd} 8942.0000n {vdd} 8942.1000n 0 9032.0000n 0 9032.1000n {vdd} 9085.3333n {vdd} 9085.4333n 0 9175.3333n 0 9175.4333n {vdd} 9228.6667n {vdd} 9228.7667n 0 9318.6667n 0 9318.7667n {vdd} 9372.0000n {vdd} 9372.1000n 0 9462.0000n 0 9462.1000n {vdd} 9515.3333n {vdd} 9515.4333n 0 9605.3333n 0 9605.4333n {vdd} 9658.6667n {vdd} 9658.7667n 0)
Rphi1 phi1_s phi1 1k
Vphi2 phi2_s vss PWL(0 0 58.6667n 0 58.7667n {vdd} 138.6667n {vdd} 138.7667n 0 202.0000n 0 202.1000n {vdd} 282.0000n {vdd} 282.1000n 0 345.3333n 0 345.4333n {vdd} 425.3333n {vdd} 425.4333n 0 488.6667n 0 488.7667n {vdd} 568.6667n {vdd} 568.7667n 0 632.0000n 0 632.1000n {vdd} 712.0000n {vdd} 712.1000n 0 775.3333n 0 775.4333n {vdd} 855.3333n {vdd} 855.4333n 0 918.6667n 0 918.7667n {vdd} 998.6667n {vdd} 998.7667n 0 1062.0000n 0 1062.1000n {vdd} 1142.0000n {vdd} 1142.1000n 0 1205.3333n 0 1205.4333n {vdd} 1285.3333n {vdd} 1285.4333n 0 1348.6667n 0 1348.7667n {vdd} 1428.6667n {vdd} 1428.7667n 0 1492.0000n 0 1492.1000n {vdd} 1572.0000n {vdd} 1572.1000n 0 1635.3333n 0 1635.4333n {vdd} 1715.3333n {vdd} 1715.4333n 0 1778.6667n 0 1778.7667n {vdd} 1858.6667n {vdd} 1858.7667n 0 1922.0000n 0 1922.1000n {vdd} 2002.0000n {vdd} 2002.1000n 0 2065.3333n 0 2065.4333n {vdd} 2145.3333n {vdd} 2145.4333n 0 2208.6667n 0 2208.7667n {vdd} 2288.6667n {vdd} 2288.7667n 0 2352.0000n 0 2352.1000n {vdd} 2432.0000n {vdd} 2432.1000n 0 2495.3333n 0 2495.4333n {vdd} 2575.3333n {vdd} 2575.4333n 0 2638.6667n 0 2638.7667n {vdd} 2718.6667n {vdd} 2718.7667n 0 2782.0000n 0 2782.1000n {vdd} 2862.0000n {vdd} 2862.1000n 0 2925.3333n 0 2925.4333n {vdd} 3005.3333n {vdd} 3005.4333n 0 3068.6667n 0 3068.7667n {vdd} 3148.6667n {vdd} 3148.7667n 0 3212.0000n 0 3212.1000n {vdd} 3292.0000n {vdd} 3292.1000n 0 3355.3333n 0 3355.4333n {vdd} 3435.3333n {vdd} 3435.4333n 0 3498.6667n 0 3498.7667n {vdd} 3578.6667n {vdd} 3578.7667n 0 3642.0000n 0 3642.1000n {vdd} 3722.0000n {vdd} 3722.1000n 0 3785.3333n 0 3785.4333n {vdd} 3865.3333n {vdd} 3865.4333n 0 3928.6667n 0 3928.7667n {vdd} 4008.6667n {vdd} 4008.7667n 0 4072.0000n 0 4072.1000n {vdd} 4152.0000n {vdd} 4152.1000n 0 4215.3333n 0 4215.4333n {vdd} 4295.3333n {vdd} 4295.4333n 0 4358.6667n 0 4358.7667n {vdd} 4438.6667n {vdd} 4438.7667n 0 4502.0000n 0 4502.1000n {vdd} 4582.0000n {vdd} 4582.1000n 0 4645.3333n 0 4645.4333n {vdd} 4725.3333n {vdd} 4725.4333n 0 4788.6667n 0 4788.7667n {vdd} 4868.6667n {vdd} 4868.7667n 0 4932.0000n 0 4932.1000n {vdd} 5012.0000n {vdd} 5012.1000n 0 5075.3333n 0 5075.4333n {vdd} 5155.3333n {vdd} 5155.4333n 0 5218.6667n 0 5218.7667n {vdd} 5298.6667n {vdd} 5298.7667n 0 5362.0000n 0 5362.1000n {vdd} 5442.0000n {vdd} 5442.1000n 0 5505.3333n 0 5505.4333n {vdd} 5585.3333n {vdd} 5585.4333n 0 5648.6667n 0 5648.7667n {vdd} 5728.6667n {vdd} 5728.7667n 0 5792.0000n 0 5792.1000n {vdd} 5872.0000n {vdd} 5872.1000n 0 5935.3333n 0 5935.4333n {vdd} 6015.3333n {vdd} 6015.4333n 0 6078.6667n 0 6078.7667n {vdd} 6158.6667n {vdd} 6158.7667n 0 6222.0000n 0 6222.1000n {vdd} 6302.0000n {vdd} 6302.1000n 0 6365.3333n 0 6365.4333n {vdd} 6445.3333n {vdd} 6445.4333n 0 6508.6667n 0 6508.7667n {vdd} 6588.6667n {vdd} 6588.7667n 0 6652.0000n 0 6652.1000n {vdd} 6732.0000n {vdd} 6732.1000n 0 6795.3333n 0 6795.4333n {vdd} 6875.3333n {vdd} 6875.4333n 0 6938.6667n 0 6938.7667n {vdd} 7018.6667n {vdd} 7018.7667n 0 7082.0000n 0 7082.1000n {vdd} 7162.0000n {vdd} 7162.1000n 0 7225.3333n 0 7225.4333n {vdd} 7305.3333n {vdd} 7305.4333n 0 7368.6667n 0 7368.7667n {vdd} 7448.6667n {vdd} 7448.7667n 0 7512.0000n 0 7512.1000n {vdd} 7592.0000n {vdd} 7592.1000n 0 7655.3333n 0 7655.4333n {vdd} 7735.3333n {vdd} 7735.4333n 0 7798.6667n 0 7798.7667n {vdd} 7878.6667n {vdd} 7878.7667n 0 7942.0000n 0 7942.1000n {vdd} 8022.0000n {vdd} 8022.1000n 0 8085.3333n 0 8085.4333n {vdd} 8165.3333n {vdd} 8165.4333n 0 8228.6667n 0 8228.7667n {vdd} 8308.6667n {vdd} 8308.7667n 0 8372.0000n 0 8372.1000n {vdd} 8452.0000n {vdd} 8452.1000n 0 8515.3333n 0 8515.4333n {vdd} 8595.3333n {vdd} 8595.4333n 0 8658.6667n 0 8658.7667n {vdd} 8738.6667n {vdd} 8738.7667n 0 8802.0000n 0 8802.1000n {vdd} 8882.0000n {vdd} 8882.1000n 0 8945.3333n 0 8945.4333n {vdd} 9025.3333n {vdd} 9025.4333n 0 9088.6667n 0 9088.7667n {vdd} 9168.6667n {vdd} 9168.7667n 0 9232.0000n 0 9232.1000n {vdd} 9312.0000n {vdd} 9312.1000n 0 9375.3333n 0 9375.4333n {vdd} 9455.3333n {vdd} 9455.4333n 0 9518.6667n 0 9518.7667n {vdd} 9598.6667n {vdd} 9598.7667n 0 9662.0000n 0 9662.1000n {vdd} 9742.0000n {vdd} 9742.1000n 0)
Rphi2 phi2_s phi2 1k
Vstrobe strobe_s vss PWL(0 0 138.6667n 0 138.7667n {vdd} 142.0000n {vdd} 142.1000n 0 282.0000n 0 282.1000n {vdd} 285.3333n {vdd} 285.4333n 0 425.3333n 0 425.4333n {vdd} 428.6667n {vdd} 428.7667n 0 568.6667n 0 568.7667n {vdd} 572.0000n {vdd} 572.1000n 0 712.0000n 0 712.1000n {vdd} 715.3333n {vdd} 715.4333n 0 855.3333n 0 855.4333n {vdd} 858.6667n {vdd} 858.7667n 0 998.6667n 0 998.7667n {vdd} 1002.0000n {vdd} 1002.1000n 0 1142.0000n 0 1142.1000n {vdd} 1145.3333n {vdd} 1145.4333n 0 1285.3333n 0 1285.4333n {vdd} 1288.6667n {vdd} 1288.7667n 0 1428.6667n 0 1428.7667n {vdd} 1432.0000n {vdd} 1432.1000n 0 1572.0000n 0 1572.1000n {vdd} 1575.3333n {vdd} 1575.4333n 0 1715.3333n 0 1715.4333n {vdd} 1718.6667n {vdd} 1718.7667n 0 1858.6667n 0 1858.7667n {vdd} 1862.0000n {vdd} 1862.1000n 0 2002.0000n 0 2002.1000n {vdd} 2005.3333n {vdd} 2005.4333n 0 2145.3333n 0 2145.4333n {vdd} 2148.6667n {vdd} 2148.7667n 0 2288.6667n 0 2288.7667n {vdd} 2292.0000n {vdd} 2292.1000n 0 2432.0000n 0 2432.1000n {vdd} 2435.3333n {vdd} 2435.4333n 0 2575.3333n 0 2575.4333n {vdd} 2578.6667n {vdd} 2578.7667n 0 2718.6667n 0 2718.7667n {vdd} 2722.0000n {vdd} 2722.1000n 0 2862.0000n 0 2862.1000n {vdd} 2865.3333n {vdd} 2865.4333n 0 3005.3333n 0 3005.4333n {vdd} 3008.6667n {vdd} 3008.7667n 0 3148.6667n 0 3148.7667n {vdd} 3152.0000n {vdd} 3152.1000n 0 3292.0000n 0 3292.1000n {vdd} 3295.3333n {vdd} 3295.4333n 0 3435.3333n 0 3435.4333n {vdd} 3438.6667n {vdd} 3438.7667n 0 3578.6667n 0 3578.7667n {vdd} 3582.0000n {vdd} 3582.1000n 0 3722.0000n 0 3722.1000n {vdd} 3725.3333n {vdd} 3725.4333n 0 3865.3333n 0 3865.4333n {vdd} 3868.6667n {vdd} 3868.7667n 0 4008.6667n 0 4008.7667n {vdd} 4012.0000n {vdd} 4012.1000n 0 4152.0000n 0 4152.1000n {vdd} 4155.3333n {vdd} 4155.4333n 0 4295.3333n 0 4295.4333n {vdd} 4298.6667n {vdd} 4298.7667n 0 4438.6667n 0 4438.7667n {vdd} 4442.0000n {vdd} 4442.1000n 0 4582.0000n 0 4582.1000n {vdd} 4585.3333n {vdd} 4585.4333n 0 4725.3333n 0 4725.4333n {vdd} 4728.6667n {vdd} 4728.7667n 0 4868.6667n 0 4868.7667n {vdd} 4872.0000n {vdd} 4872.1000n 0 5012.0000n 0 5012.1000n {vdd} 5015.3333n {vdd} 5015.4333n 0 5155.3333n 0 5155.4333n {vdd} 5158.6667n {vdd} 5158.7667n 0 5298.6667n 0 5298.7667n {vdd} 5302.0000n {vdd} 5302.1000n 0 5442.0000n 0 5442.1000n {vdd} 5445.3333n {vdd} 5445.4333n 0 5585.3333n 0 5585.4333n {vdd} 5588.6667n {vdd} 5588.7667n 0 5728.6667n 0 5728.7667n {vdd} 5732.0000n {vdd} 5732.1000n 0 5872.0000n 0 5872.1000n {vdd} 5875.3333n {vdd} 5875.4333n 0 6015.3333n 0 6015.4333n {vdd} 6018.6667n {vdd} 6018.7667n 0 6158.6667n 0 6158.7667n {vdd} 6162.0000n {vdd} 6162.1000n 0 6302.0000n 0 6302.1000n {vdd} 6305.3333n {vdd} 6305.4333n 0 6445.3333n 0 6445.4333n {vdd} 6448.6667n {vdd} 6448.7667n 0 6588.6667n 0 6588.7667n {vdd} 6592.0000n {vdd} 6592.1000n 0 6732.0000n 0 6732.1000n {vdd} 6735.3333n {vdd} 6735.4333n 0 6875.3333n 0 6875.4333n {vdd} 6878.6667n {vdd} 6878.7667n 0 7018.6667n 0 7018.7667n {vdd} 7022.0000n {vdd} 7022.1000n 0 7162.0000n 0 7162.1000n {vdd} 7165.3333n {vdd} 7165.4333n 0 7305.3333n 0 7305.4333n {vdd} 7308.6667n {vdd} 7308.7667n 0 7448.6667n 0 7448.7667n {vdd} 7452.0000n {vdd} 7452.1000n 0 7592.0000n 0 7592.1000n {vdd} 7595.3333n {vdd} 7595.4333n 0 7735.3333n 0 7735.4333n {vdd} 7738.6667n {vdd} 7738.7667n 0 7878.6667n 0 7878.7667n {vdd} 7882.0000n {vdd} 7882.1000n 0 8022.0000n 0 8022.1000n {vdd} 8025.3333n {vdd} 8025.4333n 0 8165.3333n 0 8165.4333n {vdd} 8168.6667n {vdd} 8168.7667n 0 8308.6667n 0 8308.7667n {vdd} 8312.0000n {vdd} 8312.1000n 0 8452.0000n 0 8452.1000n {vdd} 8455.3333n {vdd} 8455.4333n 0 8595.3333n 0 8595.4333n {vdd} 8598.6667n {vdd} 8598.7667n 0 8738.6667n 0 8738.7667n {vdd} 8742.0000n {vdd} 8742.1000n 0 8882.0000n 0 8882.1000n {vdd} 8885.3333n {vdd} 8885.4333n 0 9025.3333n 0 9025.4333n {vdd} 9028.6667n {vdd} 9028.7667n 0 9168.6667n 0 9168.7667n {vdd} 9172.0000n {vdd} 9172.1000n 0 9312.0000n 0 9312.1000n {vdd} 9315.3333n {vdd} 9315.4333n 0 9455.3333n 0 9455.4333n {vdd} 9458.6667n {vdd} 9458.7667n 0 9598.6667n 0 9598.7667n {vdd} 9602.0000n {vdd} 9602.1000n 0 9742.0000n 0 9742.1000n {vdd} 9745.3333n {vdd} 9745.4333n 0)
Rstrobe strobe_s strobe 1k
Vmode mode_s vss PWL(0 0 4874.3333n 0 4874.4333n {vdd})
Rmode mode_s mode 1k

* inputs at the operating point: the board's rcal and the replica's node impedances
* each mode: one decision with the replica drop at the rail, then a staircase of drop - V(rcal)
Vrcal rcal_s vss 0.3
Rrcal rcal_s rcal 100
Vrepdn repdn_s vss PWL(0 1.20000 144.3333n 1.20000 145.3333n 0.29600 287.6667n 0.29600 288.6667n 0.29625 431.0000n 0.29625 432.0000n 0.29650 574.3333n 0.29650 575.3333n 0.29675 717.6667n 0.29675 718.6667n 0.29700 861.0000n 0.29700 862.0000n 0.29725 1004.3333n 0.29725 1005.3333n 0.29750 1147.6667n 0.29750 1148.6667n 0.29775 1291.0000n 0.29775 1292.0000n 0.29800 1434.3333n 0.29800 1435.3333n 0.29825 1577.6667n 0.29825 1578.6667n 0.29850 1721.0000n 0.29850 1722.0000n 0.29875 1864.3333n 0.29875 1865.3333n 0.29900 2007.6667n 0.29900 2008.6667n 0.29925 2151.0000n 0.29925 2152.0000n 0.29950 2294.3333n 0.29950 2295.3333n 0.29975 2437.6667n 0.29975 2438.6667n 0.30000 2581.0000n 0.30000 2582.0000n 0.30025 2724.3333n 0.30025 2725.3333n 0.30050 2867.6667n 0.30050 2868.6667n 0.30075 3011.0000n 0.30075 3012.0000n 0.30100 3154.3333n 0.30100 3155.3333n 0.30125 3297.6667n 0.30125 3298.6667n 0.30150 3441.0000n 0.30150 3442.0000n 0.30175 3584.3333n 0.30175 3585.3333n 0.30200 3727.6667n 0.30200 3728.6667n 0.30225 3871.0000n 0.30225 3872.0000n 0.30250 4014.3333n 0.30250 4015.3333n 0.30275 4157.6667n 0.30275 4158.6667n 0.30300 4301.0000n 0.30300 4302.0000n 0.30325 4444.3333n 0.30325 4445.3333n 0.30350 4587.6667n 0.30350 4588.6667n 0.30375 4731.0000n 0.30375 4732.0000n 0.30400 4874.3333n 0.30400 4875.3333n 1.20000 5017.6667n 1.20000 5018.6667n 0.29600 5161.0000n 0.29600 5162.0000n 0.29625 5304.3333n 0.29625 5305.3333n 0.29650 5447.6667n 0.29650 5448.6667n 0.29675 5591.0000n 0.29675 5592.0000n 0.29700 5734.3333n 0.29700 5735.3333n 0.29725 5877.6667n 0.29725 5878.6667n 0.29750 6021.0000n 0.29750 6022.0000n 0.29775 6164.3333n 0.29775 6165.3333n 0.29800 6307.6667n 0.29800 6308.6667n 0.29825 6451.0000n 0.29825 6452.0000n 0.29850 6594.3333n 0.29850 6595.3333n 0.29875 6737.6667n 0.29875 6738.6667n 0.29900 6881.0000n 0.29900 6882.0000n 0.29925 7024.3333n 0.29925 7025.3333n 0.29950 7167.6667n 0.29950 7168.6667n 0.29975 7311.0000n 0.29975 7312.0000n 0.30000 7454.3333n 0.30000 7455.3333n 0.30025 7597.6667n 0.30025 7598.6667n 0.30050 7741.0000n 0.30050 7742.0000n 0.30075 7884.3333n 0.30075 7885.3333n 0.30100 8027.6667n 0.30100 8028.6667n 0.30125 8171.0000n 0.30125 8172.0000n 0.30150 8314.3333n 0.30150 8315.3333n 0.30175 8457.6667n 0.30175 8458.6667n 0.30200 8601.0000n 0.30200 8602.0000n 0.30225 8744.3333n 0.30225 8745.3333n 0.30250 8887.6667n 0.30250 8888.6667n 0.30275 9031.0000n 0.30275 9032.0000n 0.30300 9174.3333n 0.30300 9175.3333n 0.30325 9317.6667n 0.30325 9318.6667n 0.30350 9461.0000n 0.30350 9462.0000n 0.30375 9604.3333n 0.30375 9605.3333n 0.30400)
Rrepdn repdn_s repdn 50
Vrepup repup_s vss PWL(0 {vdd-1.20000} 144.3333n {vdd-1.20000} 145.3333n {vdd-0.29600} 287.6667n {vdd-0.29600} 288.6667n {vdd-0.29625} 431.0000n {vdd-0.29625} 432.0000n {vdd-0.29650} 574.3333n {vdd-0.29650} 575.3333n {vdd-0.29675} 717.6667n {vdd-0.29675} 718.6667n {vdd-0.29700} 861.0000n {vdd-0.29700} 862.0000n {vdd-0.29725} 1004.3333n {vdd-0.29725} 1005.3333n {vdd-0.29750} 1147.6667n {vdd-0.29750} 1148.6667n {vdd-0.29775} 1291.0000n {vdd-0.29775} 1292.0000n {vdd-0.29800} 1434.3333n {vdd-0.29800} 1435.3333n {vdd-0.29825} 1577.6667n {vdd-0.29825} 1578.6667n {vdd-0.29850} 1721.0000n {vdd-0.29850} 1722.0000n {vdd-0.29875} 1864.3333n {vdd-0.29875} 1865.3333n {vdd-0.29900} 2007.6667n {vdd-0.29900} 2008.6667n {vdd-0.29925} 2151.0000n {vdd-0.29925} 2152.0000n {vdd-0.29950} 2294.3333n {vdd-0.29950} 2295.3333n {vdd-0.29975} 2437.6667n {vdd-0.29975} 2438.6667n {vdd-0.30000} 2581.0000n {vdd-0.30000} 2582.0000n {vdd-0.30025} 2724.3333n {vdd-0.30025} 2725.3333n {vdd-0.30050} 2867.6667n {vdd-0.30050} 2868.6667n {vdd-0.30075} 3011.0000n {vdd-0.30075} 3012.0000n {vdd-0.30100} 3154.3333n {vdd-0.30100} 3155.3333n {vdd-0.30125} 3297.6667n {vdd-0.30125} 3298.6667n {vdd-0.30150} 3441.0000n {vdd-0.30150} 3442.0000n {vdd-0.30175} 3584.3333n {vdd-0.30175} 3585.3333n {vdd-0.30200} 3727.6667n {vdd-0.30200} 3728.6667n {vdd-0.30225} 3871.0000n {vdd-0.30225} 3872.0000n {vdd-0.30250} 4014.3333n {vdd-0.30250} 4015.3333n {vdd-0.30275} 4157.6667n {vdd-0.30275} 4158.6667n {vdd-0.30300} 4301.0000n {vdd-0.30300} 4302.0000n {vdd-0.30325} 4444.3333n {vdd-0.30325} 4445.3333n {vdd-0.30350} 4587.6667n {vdd-0.30350} 4588.6667n {vdd-0.30375} 4731.0000n {vdd-0.30375} 4732.0000n {vdd-0.30400} 4874.3333n {vdd-0.30400} 4875.3333n {vdd-1.20000} 5017.6667n {vdd-1.20000} 5018.6667n {vdd-0.29600} 5161.0000n {vdd-0.29600} 5162.0000n {vdd-0.29625} 5304.3333n {vdd-0.29625} 5305.3333n {vdd-0.29650} 5447.6667n {vdd-0.29650} 5448.6667n {vdd-0.29675} 5591.0000n {vdd-0.29675} 5592.0000n {vdd-0.29700} 5734.3333n {vdd-0.29700} 5735.3333n {vdd-0.29725} 5877.6667n {vdd-0.29725} 5878.6667n {vdd-0.29750} 6021.0000n {vdd-0.29750} 6022.0000n {vdd-0.29775} 6164.3333n {vdd-0.29775} 6165.3333n {vdd-0.29800} 6307.6667n {vdd-0.29800} 6308.6667n {vdd-0.29825} 6451.0000n {vdd-0.29825} 6452.0000n {vdd-0.29850} 6594.3333n {vdd-0.29850} 6595.3333n {vdd-0.29875} 6737.6667n {vdd-0.29875} 6738.6667n {vdd-0.29900} 6881.0000n {vdd-0.29900} 6882.0000n {vdd-0.29925} 7024.3333n {vdd-0.29925} 7025.3333n {vdd-0.29950} 7167.6667n {vdd-0.29950} 7168.6667n {vdd-0.29975} 7311.0000n {vdd-0.29975} 7312.0000n {vdd-0.30000} 7454.3333n {vdd-0.30000} 7455.3333n {vdd-0.30025} 7597.6667n {vdd-0.30025} 7598.6667n {vdd-0.30050} 7741.0000n {vdd-0.30050} 7742.0000n {vdd-0.30075} 7884.3333n {vdd-0.30075} 7885.3333n {vdd-0.30100} 8027.6667n {vdd-0.30100} 8028.6667n {vdd-0.30125} 8171.0000n {vdd-0.30125} 8172.0000n {vdd-0.30150} 8314.3333n {vdd-0.30150} 8315.3333n {vdd-0.30175} 8457.6667n {vdd-0.30175} 8458.6667n {vdd-0.30200} 8601.0000n {vdd-0.30200} 8602.0000n {vdd-0.30225} 8744.3333n {vdd-0.30225} 8745.3333n {vdd-0.30250} 8887.6667n {vdd-0.30250} 8888.6667n {vdd-0.30275} 9031.0000n {vdd-0.30275} 9032.0000n {vdd-0.30300} 9174.3333n {vdd-0.30300} 9175.3333n {vdd-0.30325} 9317.6667n {vdd-0.30325} 9318.6667n {vdd-0.30350} 9461.0000n {vdd-0.30350} 9462.0000n {vdd-0.30375} 9604.3333n {vdd-0.30375} 9605.3333n {vdd-0.30400})
Rrepup repup_s repup 50

* the replica beside the block, idle, then the block loaded by tx_cal's first flop; the two
* come first in every deck of a mismatch sample, so that they draw the same mismatch there
Xrep vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vddi idle_repup idle_repdn vddi vss cal_rep
Xc rcal repup repdn mode phi1 phi2 strobe cmp vdd vss cal_cmp
Xflop q qn vss cmp vdd vdd vss sg13g2_dfrbp_1
Cw_cmp cmp vss 5f   ; wire

* probe: 1 while d is within 10 % of a rail, 0 when not, smooth over 10 mV
Bsettled settled vss V = 0.5 * (1 + tanh((abs(v(xc.d) - {0.5*vdd}) - {0.4*vdd}) / 0.005))

* gear: with 0.5 ns steps the trapezoidal rule leaves a slow tail of some 50 uV on the summing
* node that 0.05 ns steps of either rule do not show
.option method=gear reltol=1e-4
.tran 0.5n 10148.6667n

.meas tran cal_cmp_phi1_ns param='53.3333'
.meas tran cal_cmp_phi2_ns param='80.0000'

* each decision: mode, drop - V(rcal) in mV, cmp after the strobe (a share of vdd), and the
* time in phi2 with d within 10 % of a rail
.meas tran cal_cmp_mode_0 param='0'
.meas tran cal_cmp_diff_mv_0 param='900.0000'
.meas tran cal_cmp_cmp_v_0 find v(cmp) at=143.6667n
.meas tran cal_cmp_dec_0 param='cal_cmp_cmp_v_0 / vdd'
.meas tran cal_cmp_settled_s_0 integ v(settled) from=58.6667n to=138.6667n
.meas tran cal_cmp_settled_ns_0 param='cal_cmp_settled_s_0 * 1e9'
.meas tran cal_cmp_mode_1 param='0'
.meas tran cal_cmp_diff_mv_1 param='-4.0000'
.meas tran cal_cmp_cmp_v_1 find v(cmp) at=287.0000n
.meas tran cal_cmp_dec_1 param='cal_cmp_cmp_v_1 / vdd'
.meas tran cal_cmp_settled_s_1 integ v(settled) from=202.0000n to=282.0000n
.meas tran cal_cmp_settled_ns_1 param='cal_cmp_settled_s_1 * 1e9'
.meas tran cal_cmp_mode_2 param='0'
.meas tran cal_cmp_diff_mv_2 param='-3.7500'
.meas tran cal_cmp_cmp_v_2 find v(cmp) at=430.3333n
.meas tran cal_cmp_dec_2 param='cal_cmp_cmp_v_2 / vdd'
.meas tran cal_cmp_settled_s_2 integ v(settled) from=345.3333n to=425.3333n
.meas tran cal_cmp_settled_ns_2 param='cal_cmp_settled_s_2 * 1e9'
.meas tran cal_cmp_mode_3 param='0'
.meas tran cal_cmp_diff_mv_3 param='-3.5000'
.meas tran cal_cmp_cmp_v_3 find v(cmp) at=573.6667n
.meas tran cal_cmp_dec_3 param='cal_cmp_cmp_v_3 / vdd'
.meas tran cal_cmp_settled_s_3 integ v(settled) from=488.6667n to=568.6667n
.meas tran cal_cmp_settled_ns_3 param='cal_cmp_settled_s_3 * 1e9'
.meas tran cal_cmp_mode_4 param='0'
.meas tran cal_cmp_diff_mv_4 param='-3.2500'
.meas tran cal_cmp_cmp_v_4 find v(cmp) at=717.0000n
.meas tran cal_cmp_dec_4 param='cal_cmp_cmp_v_4 / vdd'
.meas tran cal_cmp_settled_s_4 integ v(settled) from=632.0000n to=712.0000n
.meas tran cal_cmp_settled_ns_4 param='cal_cmp_settled_s_4 * 1e9'
.meas tran cal_cmp_mode_5 param='0'
.meas tran cal_cmp_diff_mv_5 param='-3.0000'
.meas tran cal_cmp_cmp_v_5 find v(cmp) at=860.3333n
.meas tran cal_cmp_dec_5 param='cal_cmp_cmp_v_5 / vdd'
.meas tran cal_cmp_settled_s_5 integ v(settled) from=775.3333n to=855.3333n
.meas tran cal_cmp_settled_ns_5 param='cal_cmp_settled_s_5 * 1e9'
.meas tran cal_cmp_mode_6 param='0'
.meas tran cal_cmp_diff_mv_6 param='-2.7500'
.meas tran cal_cmp_cmp_v_6 find v(cmp) at=1003.6667n
.meas tran cal_cmp_dec_6 param='cal_cmp_cmp_v_6 / vdd'
.meas tran cal_cmp_settled_s_6 integ v(settled) from=918.6667n to=998.6667n
.meas tran cal_cmp_settled_ns_6 param='cal_cmp_settled_s_6 * 1e9'
.meas tran cal_cmp_mode_7 param='0'
.meas tran cal_cmp_diff_mv_7 param='-2.5000'
.meas tran cal_cmp_cmp_v_7 find v(cmp) at=1147.0000n
.meas tran cal_cmp_dec_7 param='cal_cmp_cmp_v_7 / vdd'
.meas tran cal_cmp_settled_s_7 integ v(settled) from=1062.0000n to=1142.0000n
.meas tran cal_cmp_settled_ns_7 param='cal_cmp_settled_s_7 * 1e9'
.meas tran cal_cmp_mode_8 param='0'
.meas tran cal_cmp_diff_mv_8 param='-2.2500'
.meas tran cal_cmp_cmp_v_8 find v(cmp) at=1290.3333n
.meas tran cal_cmp_dec_8 param='cal_cmp_cmp_v_8 / vdd'
.meas tran cal_cmp_settled_s_8 integ v(settled) from=1205.3333n to=1285.3333n
.meas tran cal_cmp_settled_ns_8 param='cal_cmp_settled_s_8 * 1e9'
.meas tran cal_cmp_mode_9 param='0'
.meas tran cal_cmp_diff_mv_9 param='-2.0000'
.meas tran cal_cmp_cmp_v_9 find v(cmp) at=1433.6667n
.meas tran cal_cmp_dec_9 param='cal_cmp_cmp_v_9 / vdd'
.meas tran cal_cmp_settled_s_9 integ v(settled) from=1348.6667n to=1428.6667n
.meas tran cal_cmp_settled_ns_9 param='cal_cmp_settled_s_9 * 1e9'
.meas tran cal_cmp_mode_10 param='0'
.meas tran cal_cmp_diff_mv_10 param='-1.7500'
.meas tran cal_cmp_cmp_v_10 find v(cmp) at=1577.0000n
.meas tran cal_cmp_dec_10 param='cal_cmp_cmp_v_10 / vdd'
.meas tran cal_cmp_settled_s_10 integ v(settled) from=1492.0000n to=1572.0000n
.meas tran cal_cmp_settled_ns_10 param='cal_cmp_settled_s_10 * 1e9'
.meas tran cal_cmp_mode_11 param='0'
.meas tran cal_cmp_diff_mv_11 param='-1.5000'
.meas tran cal_cmp_cmp_v_11 find v(cmp) at=1720.3333n
.meas tran cal_cmp_dec_11 param='cal_cmp_cmp_v_11 / vdd'
.meas tran cal_cmp_settled_s_11 integ v(settled) from=1635.3333n to=1715.3333n
.meas tran cal_cmp_settled_ns_11 param='cal_cmp_settled_s_11 * 1e9'
.meas tran cal_cmp_mode_12 param='0'
.meas tran cal_cmp_diff_mv_12 param='-1.2500'
.meas tran cal_cmp_cmp_v_12 find v(cmp) at=1863.6667n
.meas tran cal_cmp_dec_12 param='cal_cmp_cmp_v_12 / vdd'
.meas tran cal_cmp_settled_s_12 integ v(settled) from=1778.6667n to=1858.6667n
.meas tran cal_cmp_settled_ns_12 param='cal_cmp_settled_s_12 * 1e9'
.meas tran cal_cmp_mode_13 param='0'
.meas tran cal_cmp_diff_mv_13 param='-1.0000'
.meas tran cal_cmp_cmp_v_13 find v(cmp) at=2007.0000n
.meas tran cal_cmp_dec_13 param='cal_cmp_cmp_v_13 / vdd'
.meas tran cal_cmp_settled_s_13 integ v(settled) from=1922.0000n to=2002.0000n
.meas tran cal_cmp_settled_ns_13 param='cal_cmp_settled_s_13 * 1e9'
.meas tran cal_cmp_mode_14 param='0'
.meas tran cal_cmp_diff_mv_14 param='-0.7500'
.meas tran cal_cmp_cmp_v_14 find v(cmp) at=2150.3333n
.meas tran cal_cmp_dec_14 param='cal_cmp_cmp_v_14 / vdd'
.meas tran cal_cmp_settled_s_14 integ v(settled) from=2065.3333n to=2145.3333n
.meas tran cal_cmp_settled_ns_14 param='cal_cmp_settled_s_14 * 1e9'
.meas tran cal_cmp_mode_15 param='0'
.meas tran cal_cmp_diff_mv_15 param='-0.5000'
.meas tran cal_cmp_cmp_v_15 find v(cmp) at=2293.6667n
.meas tran cal_cmp_dec_15 param='cal_cmp_cmp_v_15 / vdd'
.meas tran cal_cmp_settled_s_15 integ v(settled) from=2208.6667n to=2288.6667n
.meas tran cal_cmp_settled_ns_15 param='cal_cmp_settled_s_15 * 1e9'
.meas tran cal_cmp_mode_16 param='0'
.meas tran cal_cmp_diff_mv_16 param='-0.2500'
.meas tran cal_cmp_cmp_v_16 find v(cmp) at=2437.0000n
.meas tran cal_cmp_dec_16 param='cal_cmp_cmp_v_16 / vdd'
.meas tran cal_cmp_settled_s_16 integ v(settled) from=2352.0000n to=2432.0000n
.meas tran cal_cmp_settled_ns_16 param='cal_cmp_settled_s_16 * 1e9'
.meas tran cal_cmp_mode_17 param='0'
.meas tran cal_cmp_diff_mv_17 param='0.0000'
.meas tran cal_cmp_cmp_v_17 find v(cmp) at=2580.3333n
.meas tran cal_cmp_dec_17 param='cal_cmp_cmp_v_17 / vdd'
.meas tran cal_cmp_settled_s_17 integ v(settled) from=2495.3333n to=2575.3333n
.meas tran cal_cmp_settled_ns_17 param='cal_cmp_settled_s_17 * 1e9'
.meas tran cal_cmp_mode_18 param='0'
.meas tran cal_cmp_diff_mv_18 param='0.2500'
.meas tran cal_cmp_cmp_v_18 find v(cmp) at=2723.6667n
.meas tran cal_cmp_dec_18 param='cal_cmp_cmp_v_18 / vdd'
.meas tran cal_cmp_settled_s_18 integ v(settled) from=2638.6667n to=2718.6667n
.meas tran cal_cmp_settled_ns_18 param='cal_cmp_settled_s_18 * 1e9'
.meas tran cal_cmp_mode_19 param='0'
.meas tran cal_cmp_diff_mv_19 param='0.5000'
.meas tran cal_cmp_cmp_v_19 find v(cmp) at=2867.0000n
.meas tran cal_cmp_dec_19 param='cal_cmp_cmp_v_19 / vdd'
.meas tran cal_cmp_settled_s_19 integ v(settled) from=2782.0000n to=2862.0000n
.meas tran cal_cmp_settled_ns_19 param='cal_cmp_settled_s_19 * 1e9'
.meas tran cal_cmp_mode_20 param='0'
.meas tran cal_cmp_diff_mv_20 param='0.7500'
.meas tran cal_cmp_cmp_v_20 find v(cmp) at=3010.3333n
.meas tran cal_cmp_dec_20 param='cal_cmp_cmp_v_20 / vdd'
.meas tran cal_cmp_settled_s_20 integ v(settled) from=2925.3333n to=3005.3333n
.meas tran cal_cmp_settled_ns_20 param='cal_cmp_settled_s_20 * 1e9'
.meas tran cal_cmp_mode_21 param='0'
.meas tran cal_cmp_diff_mv_21 param='1.0000'
.meas tran cal_cmp_cmp_v_21 find v(cmp) at=3153.6667n
.meas tran cal_cmp_dec_21 param='cal_cmp_cmp_v_21 / vdd'
.meas tran cal_cmp_settled_s_21 integ v(settled) from=3068.6667n to=3148.6667n
.meas tran cal_cmp_settled_ns_21 param='cal_cmp_settled_s_21 * 1e9'
.meas tran cal_cmp_mode_22 param='0'
.meas tran cal_cmp_diff_mv_22 param='1.2500'
.meas tran cal_cmp_cmp_v_22 find v(cmp) at=3297.0000n
.meas tran cal_cmp_dec_22 param='cal_cmp_cmp_v_22 / vdd'
.meas tran cal_cmp_settled_s_22 integ v(settled) from=3212.0000n to=3292.0000n
.meas tran cal_cmp_settled_ns_22 param='cal_cmp_settled_s_22 * 1e9'
.meas tran cal_cmp_mode_23 param='0'
.meas tran cal_cmp_diff_mv_23 param='1.5000'
.meas tran cal_cmp_cmp_v_23 find v(cmp) at=3440.3333n
.meas tran cal_cmp_dec_23 param='cal_cmp_cmp_v_23 / vdd'
.meas tran cal_cmp_settled_s_23 integ v(settled) from=3355.3333n to=3435.3333n
.meas tran cal_cmp_settled_ns_23 param='cal_cmp_settled_s_23 * 1e9'
.meas tran cal_cmp_mode_24 param='0'
.meas tran cal_cmp_diff_mv_24 param='1.7500'
.meas tran cal_cmp_cmp_v_24 find v(cmp) at=3583.6667n
.meas tran cal_cmp_dec_24 param='cal_cmp_cmp_v_24 / vdd'
.meas tran cal_cmp_settled_s_24 integ v(settled) from=3498.6667n to=3578.6667n
.meas tran cal_cmp_settled_ns_24 param='cal_cmp_settled_s_24 * 1e9'
.meas tran cal_cmp_mode_25 param='0'
.meas tran cal_cmp_diff_mv_25 param='2.0000'
.meas tran cal_cmp_cmp_v_25 find v(cmp) at=3727.0000n
.meas tran cal_cmp_dec_25 param='cal_cmp_cmp_v_25 / vdd'
.meas tran cal_cmp_settled_s_25 integ v(settled) from=3642.0000n to=3722.0000n
.meas tran cal_cmp_settled_ns_25 param='cal_cmp_settled_s_25 * 1e9'
.meas tran cal_cmp_mode_26 param='0'
.meas tran cal_cmp_diff_mv_26 param='2.2500'
.meas tran cal_cmp_cmp_v_26 find v(cmp) at=3870.3333n
.meas tran cal_cmp_dec_26 param='cal_cmp_cmp_v_26 / vdd'
.meas tran cal_cmp_settled_s_26 integ v(settled) from=3785.3333n to=3865.3333n
.meas tran cal_cmp_settled_ns_26 param='cal_cmp_settled_s_26 * 1e9'
.meas tran cal_cmp_mode_27 param='0'
.meas tran cal_cmp_diff_mv_27 param='2.5000'
.meas tran cal_cmp_cmp_v_27 find v(cmp) at=4013.6667n
.meas tran cal_cmp_dec_27 param='cal_cmp_cmp_v_27 / vdd'
.meas tran cal_cmp_settled_s_27 integ v(settled) from=3928.6667n to=4008.6667n
.meas tran cal_cmp_settled_ns_27 param='cal_cmp_settled_s_27 * 1e9'
.meas tran cal_cmp_mode_28 param='0'
.meas tran cal_cmp_diff_mv_28 param='2.7500'
.meas tran cal_cmp_cmp_v_28 find v(cmp) at=4157.0000n
.meas tran cal_cmp_dec_28 param='cal_cmp_cmp_v_28 / vdd'
.meas tran cal_cmp_settled_s_28 integ v(settled) from=4072.0000n to=4152.0000n
.meas tran cal_cmp_settled_ns_28 param='cal_cmp_settled_s_28 * 1e9'
.meas tran cal_cmp_mode_29 param='0'
.meas tran cal_cmp_diff_mv_29 param='3.0000'
.meas tran cal_cmp_cmp_v_29 find v(cmp) at=4300.3333n
.meas tran cal_cmp_dec_29 param='cal_cmp_cmp_v_29 / vdd'
.meas tran cal_cmp_settled_s_29 integ v(settled) from=4215.3333n to=4295.3333n
.meas tran cal_cmp_settled_ns_29 param='cal_cmp_settled_s_29 * 1e9'
.meas tran cal_cmp_mode_30 param='0'
.meas tran cal_cmp_diff_mv_30 param='3.2500'
.meas tran cal_cmp_cmp_v_30 find v(cmp) at=4443.6667n
.meas tran cal_cmp_dec_30 param='cal_cmp_cmp_v_30 / vdd'
.meas tran cal_cmp_settled_s_30 integ v(settled) from=4358.6667n to=4438.6667n
.meas tran cal_cmp_settled_ns_30 param='cal_cmp_settled_s_30 * 1e9'
.meas tran cal_cmp_mode_31 param='0'
.meas tran cal_cmp_diff_mv_31 param='3.5000'
.meas tran cal_cmp_cmp_v_31 find v(cmp) at=4587.0000n
.meas tran cal_cmp_dec_31 param='cal_cmp_cmp_v_31 / vdd'
.meas tran cal_cmp_settled_s_31 integ v(settled) from=4502.0000n to=4582.0000n
.meas tran cal_cmp_settled_ns_31 param='cal_cmp_settled_s_31 * 1e9'
.meas tran cal_cmp_mode_32 param='0'
.meas tran cal_cmp_diff_mv_32 param='3.7500'
.meas tran cal_cmp_cmp_v_32 find v(cmp) at=4730.3333n
.meas tran cal_cmp_dec_32 param='cal_cmp_cmp_v_32 / vdd'
.meas tran cal_cmp_settled_s_32 integ v(settled) from=4645.3333n to=4725.3333n
.meas tran cal_cmp_settled_ns_32 param='cal_cmp_settled_s_32 * 1e9'
.meas tran cal_cmp_mode_33 param='0'
.meas tran cal_cmp_diff_mv_33 param='4.0000'
.meas tran cal_cmp_cmp_v_33 find v(cmp) at=4873.6667n
.meas tran cal_cmp_dec_33 param='cal_cmp_cmp_v_33 / vdd'
.meas tran cal_cmp_settled_s_33 integ v(settled) from=4788.6667n to=4868.6667n
.meas tran cal_cmp_settled_ns_33 param='cal_cmp_settled_s_33 * 1e9'
.meas tran cal_cmp_mode_34 param='1'
.meas tran cal_cmp_diff_mv_34 param='900.0000'
.meas tran cal_cmp_cmp_v_34 find v(cmp) at=5017.0000n
.meas tran cal_cmp_dec_34 param='cal_cmp_cmp_v_34 / vdd'
.meas tran cal_cmp_settled_s_34 integ v(settled) from=4932.0000n to=5012.0000n
.meas tran cal_cmp_settled_ns_34 param='cal_cmp_settled_s_34 * 1e9'
.meas tran cal_cmp_mode_35 param='1'
.meas tran cal_cmp_diff_mv_35 param='-4.0000'
.meas tran cal_cmp_cmp_v_35 find v(cmp) at=5160.3333n
.meas tran cal_cmp_dec_35 param='cal_cmp_cmp_v_35 / vdd'
.meas tran cal_cmp_settled_s_35 integ v(settled) from=5075.3333n to=5155.3333n
.meas tran cal_cmp_settled_ns_35 param='cal_cmp_settled_s_35 * 1e9'
.meas tran cal_cmp_mode_36 param='1'
.meas tran cal_cmp_diff_mv_36 param='-3.7500'
.meas tran cal_cmp_cmp_v_36 find v(cmp) at=5303.6667n
.meas tran cal_cmp_dec_36 param='cal_cmp_cmp_v_36 / vdd'
.meas tran cal_cmp_settled_s_36 integ v(settled) from=5218.6667n to=5298.6667n
.meas tran cal_cmp_settled_ns_36 param='cal_cmp_settled_s_36 * 1e9'
.meas tran cal_cmp_mode_37 param='1'
.meas tran cal_cmp_diff_mv_37 param='-3.5000'
.meas tran cal_cmp_cmp_v_37 find v(cmp) at=5447.0000n
.meas tran cal_cmp_dec_37 param='cal_cmp_cmp_v_37 / vdd'
.meas tran cal_cmp_settled_s_37 integ v(settled) from=5362.0000n to=5442.0000n
.meas tran cal_cmp_settled_ns_37 param='cal_cmp_settled_s_37 * 1e9'
.meas tran cal_cmp_mode_38 param='1'
.meas tran cal_cmp_diff_mv_38 param='-3.2500'
.meas tran cal_cmp_cmp_v_38 find v(cmp) at=5590.3333n
.meas tran cal_cmp_dec_38 param='cal_cmp_cmp_v_38 / vdd'
.meas tran cal_cmp_settled_s_38 integ v(settled) from=5505.3333n to=5585.3333n
.meas tran cal_cmp_settled_ns_38 param='cal_cmp_settled_s_38 * 1e9'
.meas tran cal_cmp_mode_39 param='1'
.meas tran cal_cmp_diff_mv_39 param='-3.0000'
.meas tran cal_cmp_cmp_v_39 find v(cmp) at=5733.6667n
.meas tran cal_cmp_dec_39 param='cal_cmp_cmp_v_39 / vdd'
.meas tran cal_cmp_settled_s_39 integ v(settled) from=5648.6667n to=5728.6667n
.meas tran cal_cmp_settled_ns_39 param='cal_cmp_settled_s_39 * 1e9'
.meas tran cal_cmp_mode_40 param='1'
.meas tran cal_cmp_diff_mv_40 param='-2.7500'
.meas tran cal_cmp_cmp_v_40 find v(cmp) at=5877.0000n
.meas tran cal_cmp_dec_40 param='cal_cmp_cmp_v_40 / vdd'
.meas tran cal_cmp_settled_s_40 integ v(settled) from=5792.0000n to=5872.0000n
.meas tran cal_cmp_settled_ns_40 param='cal_cmp_settled_s_40 * 1e9'
.meas tran cal_cmp_mode_41 param='1'
.meas tran cal_cmp_diff_mv_41 param='-2.5000'
.meas tran cal_cmp_cmp_v_41 find v(cmp) at=6020.3333n
.meas tran cal_cmp_dec_41 param='cal_cmp_cmp_v_41 / vdd'
.meas tran cal_cmp_settled_s_41 integ v(settled) from=5935.3333n to=6015.3333n
.meas tran cal_cmp_settled_ns_41 param='cal_cmp_settled_s_41 * 1e9'
.meas tran cal_cmp_mode_42 param='1'
.meas tran cal_cmp_diff_mv_42 param='-2.2500'
.meas tran cal_cmp_cmp_v_42 find v(cmp) at=6163.6667n
.meas tran cal_cmp_dec_42 param='cal_cmp_cmp_v_42 / vdd'
.meas tran cal_cmp_settled_s_42 integ v(settled) from=6078.6667n to=6158.6667n
.meas tran cal_cmp_settled_ns_42 param='cal_cmp_settled_s_42 * 1e9'
.meas tran cal_cmp_mode_43 param='1'
.meas tran cal_cmp_diff_mv_43 param='-2.0000'
.meas tran cal_cmp_cmp_v_43 find v(cmp) at=6307.0000n
.meas tran cal_cmp_dec_43 param='cal_cmp_cmp_v_43 / vdd'
.meas tran cal_cmp_settled_s_43 integ v(settled) from=6222.0000n to=6302.0000n
.meas tran cal_cmp_settled_ns_43 param='cal_cmp_settled_s_43 * 1e9'
.meas tran cal_cmp_mode_44 param='1'
.meas tran cal_cmp_diff_mv_44 param='-1.7500'
.meas tran cal_cmp_cmp_v_44 find v(cmp) at=6450.3333n
.meas tran cal_cmp_dec_44 param='cal_cmp_cmp_v_44 / vdd'
.meas tran cal_cmp_settled_s_44 integ v(settled) from=6365.3333n to=6445.3333n
.meas tran cal_cmp_settled_ns_44 param='cal_cmp_settled_s_44 * 1e9'
.meas tran cal_cmp_mode_45 param='1'
.meas tran cal_cmp_diff_mv_45 param='-1.5000'
.meas tran cal_cmp_cmp_v_45 find v(cmp) at=6593.6667n
.meas tran cal_cmp_dec_45 param='cal_cmp_cmp_v_45 / vdd'
.meas tran cal_cmp_settled_s_45 integ v(settled) from=6508.6667n to=6588.6667n
.meas tran cal_cmp_settled_ns_45 param='cal_cmp_settled_s_45 * 1e9'
.meas tran cal_cmp_mode_46 param='1'
.meas tran cal_cmp_diff_mv_46 param='-1.2500'
.meas tran cal_cmp_cmp_v_46 find v(cmp) at=6737.0000n
.meas tran cal_cmp_dec_46 param='cal_cmp_cmp_v_46 / vdd'
.meas tran cal_cmp_settled_s_46 integ v(settled) from=6652.0000n to=6732.0000n
.meas tran cal_cmp_settled_ns_46 param='cal_cmp_settled_s_46 * 1e9'
.meas tran cal_cmp_mode_47 param='1'
.meas tran cal_cmp_diff_mv_47 param='-1.0000'
.meas tran cal_cmp_cmp_v_47 find v(cmp) at=6880.3333n
.meas tran cal_cmp_dec_47 param='cal_cmp_cmp_v_47 / vdd'
.meas tran cal_cmp_settled_s_47 integ v(settled) from=6795.3333n to=6875.3333n
.meas tran cal_cmp_settled_ns_47 param='cal_cmp_settled_s_47 * 1e9'
.meas tran cal_cmp_mode_48 param='1'
.meas tran cal_cmp_diff_mv_48 param='-0.7500'
.meas tran cal_cmp_cmp_v_48 find v(cmp) at=7023.6667n
.meas tran cal_cmp_dec_48 param='cal_cmp_cmp_v_48 / vdd'
.meas tran cal_cmp_settled_s_48 integ v(settled) from=6938.6667n to=7018.6667n
.meas tran cal_cmp_settled_ns_48 param='cal_cmp_settled_s_48 * 1e9'
.meas tran cal_cmp_mode_49 param='1'
.meas tran cal_cmp_diff_mv_49 param='-0.5000'
.meas tran cal_cmp_cmp_v_49 find v(cmp) at=7167.0000n
.meas tran cal_cmp_dec_49 param='cal_cmp_cmp_v_49 / vdd'
.meas tran cal_cmp_settled_s_49 integ v(settled) from=7082.0000n to=7162.0000n
.meas tran cal_cmp_settled_ns_49 param='cal_cmp_settled_s_49 * 1e9'
.meas tran cal_cmp_mode_50 param='1'
.meas tran cal_cmp_diff_mv_50 param='-0.2500'
.meas tran cal_cmp_cmp_v_50 find v(cmp) at=7310.3333n
.meas tran cal_cmp_dec_50 param='cal_cmp_cmp_v_50 / vdd'
.meas tran cal_cmp_settled_s_50 integ v(settled) from=7225.3333n to=7305.3333n
.meas tran cal_cmp_settled_ns_50 param='cal_cmp_settled_s_50 * 1e9'
.meas tran cal_cmp_mode_51 param='1'
.meas tran cal_cmp_diff_mv_51 param='0.0000'
.meas tran cal_cmp_cmp_v_51 find v(cmp) at=7453.6667n
.meas tran cal_cmp_dec_51 param='cal_cmp_cmp_v_51 / vdd'
.meas tran cal_cmp_settled_s_51 integ v(settled) from=7368.6667n to=7448.6667n
.meas tran cal_cmp_settled_ns_51 param='cal_cmp_settled_s_51 * 1e9'
.meas tran cal_cmp_mode_52 param='1'
.meas tran cal_cmp_diff_mv_52 param='0.2500'
.meas tran cal_cmp_cmp_v_52 find v(cmp) at=7597.0000n
.meas tran cal_cmp_dec_52 param='cal_cmp_cmp_v_52 / vdd'
.meas tran cal_cmp_settled_s_52 integ v(settled) from=7512.0000n to=7592.0000n
.meas tran cal_cmp_settled_ns_52 param='cal_cmp_settled_s_52 * 1e9'
.meas tran cal_cmp_mode_53 param='1'
.meas tran cal_cmp_diff_mv_53 param='0.5000'
.meas tran cal_cmp_cmp_v_53 find v(cmp) at=7740.3333n
.meas tran cal_cmp_dec_53 param='cal_cmp_cmp_v_53 / vdd'
.meas tran cal_cmp_settled_s_53 integ v(settled) from=7655.3333n to=7735.3333n
.meas tran cal_cmp_settled_ns_53 param='cal_cmp_settled_s_53 * 1e9'
.meas tran cal_cmp_mode_54 param='1'
.meas tran cal_cmp_diff_mv_54 param='0.7500'
.meas tran cal_cmp_cmp_v_54 find v(cmp) at=7883.6667n
.meas tran cal_cmp_dec_54 param='cal_cmp_cmp_v_54 / vdd'
.meas tran cal_cmp_settled_s_54 integ v(settled) from=7798.6667n to=7878.6667n
.meas tran cal_cmp_settled_ns_54 param='cal_cmp_settled_s_54 * 1e9'
.meas tran cal_cmp_mode_55 param='1'
.meas tran cal_cmp_diff_mv_55 param='1.0000'
.meas tran cal_cmp_cmp_v_55 find v(cmp) at=8027.0000n
.meas tran cal_cmp_dec_55 param='cal_cmp_cmp_v_55 / vdd'
.meas tran cal_cmp_settled_s_55 integ v(settled) from=7942.0000n to=8022.0000n
.meas tran cal_cmp_settled_ns_55 param='cal_cmp_settled_s_55 * 1e9'
.meas tran cal_cmp_mode_56 param='1'
.meas tran cal_cmp_diff_mv_56 param='1.2500'
.meas tran cal_cmp_cmp_v_56 find v(cmp) at=8170.3333n
.meas tran cal_cmp_dec_56 param='cal_cmp_cmp_v_56 / vdd'
.meas tran cal_cmp_settled_s_56 integ v(settled) from=8085.3333n to=8165.3333n
.meas tran cal_cmp_settled_ns_56 param='cal_cmp_settled_s_56 * 1e9'
.meas tran cal_cmp_mode_57 param='1'
.meas tran cal_cmp_diff_mv_57 param='1.5000'
.meas tran cal_cmp_cmp_v_57 find v(cmp) at=8313.6667n
.meas tran cal_cmp_dec_57 param='cal_cmp_cmp_v_57 / vdd'
.meas tran cal_cmp_settled_s_57 integ v(settled) from=8228.6667n to=8308.6667n
.meas tran cal_cmp_settled_ns_57 param='cal_cmp_settled_s_57 * 1e9'
.meas tran cal_cmp_mode_58 param='1'
.meas tran cal_cmp_diff_mv_58 param='1.7500'
.meas tran cal_cmp_cmp_v_58 find v(cmp) at=8457.0000n
.meas tran cal_cmp_dec_58 param='cal_cmp_cmp_v_58 / vdd'
.meas tran cal_cmp_settled_s_58 integ v(settled) from=8372.0000n to=8452.0000n
.meas tran cal_cmp_settled_ns_58 param='cal_cmp_settled_s_58 * 1e9'
.meas tran cal_cmp_mode_59 param='1'
.meas tran cal_cmp_diff_mv_59 param='2.0000'
.meas tran cal_cmp_cmp_v_59 find v(cmp) at=8600.3333n
.meas tran cal_cmp_dec_59 param='cal_cmp_cmp_v_59 / vdd'
.meas tran cal_cmp_settled_s_59 integ v(settled) from=8515.3333n to=8595.3333n
.meas tran cal_cmp_settled_ns_59 param='cal_cmp_settled_s_59 * 1e9'
.meas tran cal_cmp_mode_60 param='1'
.meas tran cal_cmp_diff_mv_60 param='2.2500'
.meas tran cal_cmp_cmp_v_60 find v(cmp) at=8743.6667n
.meas tran cal_cmp_dec_60 param='cal_cmp_cmp_v_60 / vdd'
.meas tran cal_cmp_settled_s_60 integ v(settled) from=8658.6667n to=8738.6667n
.meas tran cal_cmp_settled_ns_60 param='cal_cmp_settled_s_60 * 1e9'
.meas tran cal_cmp_mode_61 param='1'
.meas tran cal_cmp_diff_mv_61 param='2.5000'
.meas tran cal_cmp_cmp_v_61 find v(cmp) at=8887.0000n
.meas tran cal_cmp_dec_61 param='cal_cmp_cmp_v_61 / vdd'
.meas tran cal_cmp_settled_s_61 integ v(settled) from=8802.0000n to=8882.0000n
.meas tran cal_cmp_settled_ns_61 param='cal_cmp_settled_s_61 * 1e9'
.meas tran cal_cmp_mode_62 param='1'
.meas tran cal_cmp_diff_mv_62 param='2.7500'
.meas tran cal_cmp_cmp_v_62 find v(cmp) at=9030.3333n
.meas tran cal_cmp_dec_62 param='cal_cmp_cmp_v_62 / vdd'
.meas tran cal_cmp_settled_s_62 integ v(settled) from=8945.3333n to=9025.3333n
.meas tran cal_cmp_settled_ns_62 param='cal_cmp_settled_s_62 * 1e9'
.meas tran cal_cmp_mode_63 param='1'
.meas tran cal_cmp_diff_mv_63 param='3.0000'
.meas tran cal_cmp_cmp_v_63 find v(cmp) at=9173.6667n
.meas tran cal_cmp_dec_63 param='cal_cmp_cmp_v_63 / vdd'
.meas tran cal_cmp_settled_s_63 integ v(settled) from=9088.6667n to=9168.6667n
.meas tran cal_cmp_settled_ns_63 param='cal_cmp_settled_s_63 * 1e9'
.meas tran cal_cmp_mode_64 param='1'
.meas tran cal_cmp_diff_mv_64 param='3.2500'
.meas tran cal_cmp_cmp_v_64 find v(cmp) at=9317.0000n
.meas tran cal_cmp_dec_64 param='cal_cmp_cmp_v_64 / vdd'
.meas tran cal_cmp_settled_s_64 integ v(settled) from=9232.0000n to=9312.0000n
.meas tran cal_cmp_settled_ns_64 param='cal_cmp_settled_s_64 * 1e9'
.meas tran cal_cmp_mode_65 param='1'
.meas tran cal_cmp_diff_mv_65 param='3.5000'
.meas tran cal_cmp_cmp_v_65 find v(cmp) at=9460.3333n
.meas tran cal_cmp_dec_65 param='cal_cmp_cmp_v_65 / vdd'
.meas tran cal_cmp_settled_s_65 integ v(settled) from=9375.3333n to=9455.3333n
.meas tran cal_cmp_settled_ns_65 param='cal_cmp_settled_s_65 * 1e9'
.meas tran cal_cmp_mode_66 param='1'
.meas tran cal_cmp_diff_mv_66 param='3.7500'
.meas tran cal_cmp_cmp_v_66 find v(cmp) at=9603.6667n
.meas tran cal_cmp_dec_66 param='cal_cmp_cmp_v_66 / vdd'
.meas tran cal_cmp_settled_s_66 integ v(settled) from=9518.6667n to=9598.6667n
.meas tran cal_cmp_settled_ns_66 param='cal_cmp_settled_s_66 * 1e9'
.meas tran cal_cmp_mode_67 param='1'
.meas tran cal_cmp_diff_mv_67 param='4.0000'
.meas tran cal_cmp_cmp_v_67 find v(cmp) at=9747.0000n
.meas tran cal_cmp_dec_67 param='cal_cmp_cmp_v_67 / vdd'
.meas tran cal_cmp_settled_s_67 integ v(settled) from=9662.0000n to=9742.0000n
.meas tran cal_cmp_settled_ns_67 param='cal_cmp_settled_s_67 * 1e9'

* zeroing after the rail decision: the summing node through phi1
.meas tran cal_cmp_az_step_ns param='1.11111'
.meas tran cal_cmp_az_m0_0 find v(xc.sum) at=146.4444n
.meas tran cal_cmp_az_m0_1 find v(xc.sum) at=147.5556n
.meas tran cal_cmp_az_m0_2 find v(xc.sum) at=148.6667n
.meas tran cal_cmp_az_m0_3 find v(xc.sum) at=149.7778n
.meas tran cal_cmp_az_m0_4 find v(xc.sum) at=150.8889n
.meas tran cal_cmp_az_m0_5 find v(xc.sum) at=152.0000n
.meas tran cal_cmp_az_m0_6 find v(xc.sum) at=153.1111n
.meas tran cal_cmp_az_m0_7 find v(xc.sum) at=154.2222n
.meas tran cal_cmp_az_m0_8 find v(xc.sum) at=155.3333n
.meas tran cal_cmp_az_m0_9 find v(xc.sum) at=156.4444n
.meas tran cal_cmp_az_m0_10 find v(xc.sum) at=157.5556n
.meas tran cal_cmp_az_m0_11 find v(xc.sum) at=158.6667n
.meas tran cal_cmp_az_m0_12 find v(xc.sum) at=159.7778n
.meas tran cal_cmp_az_m0_13 find v(xc.sum) at=160.8889n
.meas tran cal_cmp_az_m0_14 find v(xc.sum) at=162.0000n
.meas tran cal_cmp_az_m0_15 find v(xc.sum) at=163.1111n
.meas tran cal_cmp_az_m0_16 find v(xc.sum) at=164.2222n
.meas tran cal_cmp_az_m0_17 find v(xc.sum) at=165.3333n
.meas tran cal_cmp_az_m0_18 find v(xc.sum) at=166.4444n
.meas tran cal_cmp_az_m0_19 find v(xc.sum) at=167.5556n
.meas tran cal_cmp_az_m0_20 find v(xc.sum) at=168.6667n
.meas tran cal_cmp_az_m0_21 find v(xc.sum) at=169.7778n
.meas tran cal_cmp_az_m0_22 find v(xc.sum) at=170.8889n
.meas tran cal_cmp_az_m0_23 find v(xc.sum) at=172.0000n
.meas tran cal_cmp_az_m0_24 find v(xc.sum) at=173.1111n
.meas tran cal_cmp_az_m0_25 find v(xc.sum) at=174.2222n
.meas tran cal_cmp_az_m0_26 find v(xc.sum) at=175.3333n
.meas tran cal_cmp_az_m0_27 find v(xc.sum) at=176.4444n
.meas tran cal_cmp_az_m0_28 find v(xc.sum) at=177.5556n
.meas tran cal_cmp_az_m0_29 find v(xc.sum) at=178.6667n
.meas tran cal_cmp_az_m0_30 find v(xc.sum) at=179.7778n
.meas tran cal_cmp_az_m0_31 find v(xc.sum) at=180.8889n
.meas tran cal_cmp_az_m0_32 find v(xc.sum) at=182.0000n
.meas tran cal_cmp_az_m0_33 find v(xc.sum) at=183.1111n
.meas tran cal_cmp_az_m0_34 find v(xc.sum) at=184.2222n
.meas tran cal_cmp_az_m0_35 find v(xc.sum) at=185.3333n
.meas tran cal_cmp_az_m0_36 find v(xc.sum) at=186.4444n
.meas tran cal_cmp_az_m0_37 find v(xc.sum) at=187.5556n
.meas tran cal_cmp_az_m0_38 find v(xc.sum) at=188.6667n
.meas tran cal_cmp_az_m0_39 find v(xc.sum) at=189.7778n
.meas tran cal_cmp_az_m0_40 find v(xc.sum) at=190.8889n
.meas tran cal_cmp_az_m0_41 find v(xc.sum) at=192.0000n
.meas tran cal_cmp_az_m0_42 find v(xc.sum) at=193.1111n
.meas tran cal_cmp_az_m0_43 find v(xc.sum) at=194.2222n
.meas tran cal_cmp_az_m0_44 find v(xc.sum) at=195.3333n
.meas tran cal_cmp_az_m0_45 find v(xc.sum) at=196.4444n
.meas tran cal_cmp_az_m0_46 find v(xc.sum) at=197.5556n
.meas tran cal_cmp_az_m0_47 find v(xc.sum) at=198.4667n
.meas tran cal_cmp_az_m1_0 find v(xc.sum) at=5019.7778n
.meas tran cal_cmp_az_m1_1 find v(xc.sum) at=5020.8889n
.meas tran cal_cmp_az_m1_2 find v(xc.sum) at=5022.0000n
.meas tran cal_cmp_az_m1_3 find v(xc.sum) at=5023.1111n
.meas tran cal_cmp_az_m1_4 find v(xc.sum) at=5024.2222n
.meas tran cal_cmp_az_m1_5 find v(xc.sum) at=5025.3333n
.meas tran cal_cmp_az_m1_6 find v(xc.sum) at=5026.4444n
.meas tran cal_cmp_az_m1_7 find v(xc.sum) at=5027.5556n
.meas tran cal_cmp_az_m1_8 find v(xc.sum) at=5028.6667n
.meas tran cal_cmp_az_m1_9 find v(xc.sum) at=5029.7778n
.meas tran cal_cmp_az_m1_10 find v(xc.sum) at=5030.8889n
.meas tran cal_cmp_az_m1_11 find v(xc.sum) at=5032.0000n
.meas tran cal_cmp_az_m1_12 find v(xc.sum) at=5033.1111n
.meas tran cal_cmp_az_m1_13 find v(xc.sum) at=5034.2222n
.meas tran cal_cmp_az_m1_14 find v(xc.sum) at=5035.3333n
.meas tran cal_cmp_az_m1_15 find v(xc.sum) at=5036.4444n
.meas tran cal_cmp_az_m1_16 find v(xc.sum) at=5037.5556n
.meas tran cal_cmp_az_m1_17 find v(xc.sum) at=5038.6667n
.meas tran cal_cmp_az_m1_18 find v(xc.sum) at=5039.7778n
.meas tran cal_cmp_az_m1_19 find v(xc.sum) at=5040.8889n
.meas tran cal_cmp_az_m1_20 find v(xc.sum) at=5042.0000n
.meas tran cal_cmp_az_m1_21 find v(xc.sum) at=5043.1111n
.meas tran cal_cmp_az_m1_22 find v(xc.sum) at=5044.2222n
.meas tran cal_cmp_az_m1_23 find v(xc.sum) at=5045.3333n
.meas tran cal_cmp_az_m1_24 find v(xc.sum) at=5046.4444n
.meas tran cal_cmp_az_m1_25 find v(xc.sum) at=5047.5556n
.meas tran cal_cmp_az_m1_26 find v(xc.sum) at=5048.6667n
.meas tran cal_cmp_az_m1_27 find v(xc.sum) at=5049.7778n
.meas tran cal_cmp_az_m1_28 find v(xc.sum) at=5050.8889n
.meas tran cal_cmp_az_m1_29 find v(xc.sum) at=5052.0000n
.meas tran cal_cmp_az_m1_30 find v(xc.sum) at=5053.1111n
.meas tran cal_cmp_az_m1_31 find v(xc.sum) at=5054.2222n
.meas tran cal_cmp_az_m1_32 find v(xc.sum) at=5055.3333n
.meas tran cal_cmp_az_m1_33 find v(xc.sum) at=5056.4444n
.meas tran cal_cmp_az_m1_34 find v(xc.sum) at=5057.5556n
.meas tran cal_cmp_az_m1_35 find v(xc.sum) at=5058.6667n
.meas tran cal_cmp_az_m1_36 find v(xc.sum) at=5059.7778n
.meas tran cal_cmp_az_m1_37 find v(xc.sum) at=5060.8889n
.meas tran cal_cmp_az_m1_38 find v(xc.sum) at=5062.0000n
.meas tran cal_cmp_az_m1_39 find v(xc.sum) at=5063.1111n
.meas tran cal_cmp_az_m1_40 find v(xc.sum) at=5064.2222n
.meas tran cal_cmp_az_m1_41 find v(xc.sum) at=5065.3333n
.meas tran cal_cmp_az_m1_42 find v(xc.sum) at=5066.4444n
.meas tran cal_cmp_az_m1_43 find v(xc.sum) at=5067.5556n
.meas tran cal_cmp_az_m1_44 find v(xc.sum) at=5068.6667n
.meas tran cal_cmp_az_m1_45 find v(xc.sum) at=5069.7778n
.meas tran cal_cmp_az_m1_46 find v(xc.sum) at=5070.8889n
.meas tran cal_cmp_az_m1_47 find v(xc.sum) at=5071.8000n

* phases low: current from vdd
.meas tran cal_cmp_idle_a avg i(VDD) from=10048.6667n to=10148.6667n
.meas tran cal_cmp_idle_ua param='-cal_cmp_idle_a * 1e6'
.end

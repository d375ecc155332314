* ============================================================================
* ramp_cap.inc  step cap through the supply ramp, typed out by tools/step_cap.py
* ============================================================================
* A latch that settles while VDD rises flipped inside one 100 ns step at ss, -40 C and stopped Newton,
* so the step is held to 10 ns until the supplies have settled at 11 us. Its corners sit between those
* of the supply and clock sources.
vramp_cap ramp_cap 0 pwl(
+ 0.0000n 0m 5.0000n 1m 15.0000n 0m 25.0000n 1m 35.0000n 0m 45.0000n 1m 55.0000n 0m 65.0000n 1m
+ 75.0000n 0m 85.0000n 1m 95.0000n 0m 105.0000n 1m 115.0000n 0m 125.0000n 1m 135.0000n 0m 145.0000n 1m
+ 155.0000n 0m 165.0000n 1m 175.0000n 0m 185.0000n 1m 195.0000n 0m 205.0000n 1m 215.0000n 0m 225.0000n 1m
+ 235.0000n 0m 245.0000n 1m 255.0000n 0m 265.0000n 1m 275.0000n 0m 285.0000n 1m 295.0000n 0m 305.0000n 1m
+ 315.0000n 0m 325.0000n 1m 335.0000n 0m 345.0000n 1m 355.0000n 0m 365.0000n 1m 375.0000n 0m 385.0000n 1m
+ 395.0000n 0m 405.0000n 1m 415.0000n 0m 425.0000n 1m 435.0000n 0m 445.0000n 1m 455.0000n 0m 465.0000n 1m
+ 475.0000n 0m 485.0000n 1m 495.0000n 0m 505.0000n 1m 515.0000n 0m 525.0000n 1m 535.0000n 0m 545.0000n 1m
+ 555.0000n 0m 565.0000n 1m 575.0000n 0m 585.0000n 1m 595.0000n 0m 605.0000n 1m 615.0000n 0m 625.0000n 1m
+ 635.0000n 0m 645.0000n 1m 655.0000n 0m 665.0000n 1m 675.0000n 0m 685.0000n 1m 695.0000n 0m 705.0000n 1m
+ 715.0000n 0m 725.0000n 1m 735.0000n 0m 745.0000n 1m 755.0000n 0m 765.0000n 1m 775.0000n 0m 785.0000n 1m
+ 795.0000n 0m 805.0000n 1m 815.0000n 0m 825.0000n 1m 835.0000n 0m 845.0000n 1m 855.0000n 0m 865.0000n 1m
+ 875.0000n 0m 885.0000n 1m 895.0000n 0m 905.0000n 1m 915.0000n 0m 925.0000n 1m 935.0000n 0m 945.0000n 1m
+ 955.0000n 0m 965.0000n 1m 975.0000n 0m 985.0000n 1m 995.0000n 0m 1005.0000n 1m 1015.0000n 0m 1025.0000n 1m
+ 1035.0000n 0m 1045.0000n 1m 1055.0000n 0m 1065.0000n 1m 1075.0000n 0m 1085.0000n 1m 1095.0000n 0m 1105.0000n 1m
+ 1115.0000n 0m 1125.0000n 1m 1135.0000n 0m 1145.0000n 1m 1155.0000n 0m 1165.0000n 1m 1175.0000n 0m 1185.0000n 1m
+ 1195.0000n 0m 1205.0000n 1m 1215.0000n 0m 1225.0000n 1m 1235.0000n 0m 1245.0000n 1m 1255.0000n 0m 1265.0000n 1m
+ 1275.0000n 0m 1285.0000n 1m 1295.0000n 0m 1305.0000n 1m 1315.0000n 0m 1325.0000n 1m 1335.0000n 0m 1345.0000n 1m
+ 1355.0000n 0m 1365.0000n 1m 1375.0000n 0m 1385.0000n 1m 1395.0000n 0m 1405.0000n 1m 1415.0000n 0m 1425.0000n 1m
+ 1435.0000n 0m 1445.0000n 1m 1455.0000n 0m 1465.0000n 1m 1475.0000n 0m 1485.0000n 1m 1495.0000n 0m 1505.0000n 1m
+ 1515.0000n 0m 1525.0000n 1m 1535.0000n 0m 1545.0000n 1m 1555.0000n 0m 1565.0000n 1m 1575.0000n 0m 1585.0000n 1m
+ 1595.0000n 0m 1605.0000n 1m 1615.0000n 0m 1625.0000n 1m 1635.0000n 0m 1645.0000n 1m 1655.0000n 0m 1665.0000n 1m
+ 1675.0000n 0m 1685.0000n 1m 1695.0000n 0m 1705.0000n 1m 1715.0000n 0m 1725.0000n 1m 1735.0000n 0m 1745.0000n 1m
+ 1755.0000n 0m 1765.0000n 1m 1775.0000n 0m 1785.0000n 1m 1795.0000n 0m 1805.0000n 1m 1815.0000n 0m 1825.0000n 1m
+ 1835.0000n 0m 1845.0000n 1m 1855.0000n 0m 1865.0000n 1m 1875.0000n 0m 1885.0000n 1m 1895.0000n 0m 1905.0000n 1m
+ 1915.0000n 0m 1925.0000n 1m 1935.0000n 0m 1945.0000n 1m 1955.0000n 0m 1965.0000n 1m 1975.0000n 0m 1985.0000n 1m
+ 1995.0000n 0m 2005.0000n 1m 2015.0000n 0m 2025.0000n 1m 2035.0000n 0m 2045.0000n 1m 2055.0000n 0m 2065.0000n 1m
+ 2075.0000n 0m 2085.0000n 1m 2095.0000n 0m 2105.0000n 1m 2115.0000n 0m 2125.0000n 1m 2135.0000n 0m 2145.0000n 1m
+ 2155.0000n 0m 2165.0000n 1m 2175.0000n 0m 2185.0000n 1m 2195.0000n 0m 2205.0000n 1m 2215.0000n 0m 2225.0000n 1m
+ 2235.0000n 0m 2245.0000n 1m 2255.0000n 0m 2265.0000n 1m 2275.0000n 0m 2285.0000n 1m 2295.0000n 0m 2305.0000n 1m
+ 2315.0000n 0m 2325.0000n 1m 2335.0000n 0m 2345.0000n 1m 2355.0000n 0m 2365.0000n 1m 2375.0000n 0m 2385.0000n 1m
+ 2395.0000n 0m 2405.0000n 1m 2415.0000n 0m 2425.0000n 1m 2435.0000n 0m 2445.0000n 1m 2455.0000n 0m 2465.0000n 1m
+ 2475.0000n 0m 2485.0000n 1m 2495.0000n 0m 2505.0000n 1m 2515.0000n 0m 2525.0000n 1m 2535.0000n 0m 2545.0000n 1m
+ 2555.0000n 0m 2565.0000n 1m 2575.0000n 0m 2585.0000n 1m 2595.0000n 0m 2605.0000n 1m 2615.0000n 0m 2625.0000n 1m
+ 2635.0000n 0m 2645.0000n 1m 2655.0000n 0m 2665.0000n 1m 2675.0000n 0m 2685.0000n 1m 2695.0000n 0m 2705.0000n 1m
+ 2715.0000n 0m 2725.0000n 1m 2735.0000n 0m 2745.0000n 1m 2755.0000n 0m 2765.0000n 1m 2775.0000n 0m 2785.0000n 1m
+ 2795.0000n 0m 2805.0000n 1m 2815.0000n 0m 2825.0000n 1m 2835.0000n 0m 2845.0000n 1m 2855.0000n 0m 2865.0000n 1m
+ 2875.0000n 0m 2885.0000n 1m 2895.0000n 0m 2905.0000n 1m 2915.0000n 0m 2925.0000n 1m 2935.0000n 0m 2945.0000n 1m
+ 2955.0000n 0m 2965.0000n 1m 2975.0000n 0m 2985.0000n 1m 2995.0000n 0m 3005.0000n 1m 3015.0000n 0m 3025.0000n 1m
+ 3035.0000n 0m 3045.0000n 1m 3055.0000n 0m 3065.0000n 1m 3075.0000n 0m 3085.0000n 1m 3095.0000n 0m 3105.0000n 1m
+ 3115.0000n 0m 3125.0000n 1m 3135.0000n 0m 3145.0000n 1m 3155.0000n 0m 3165.0000n 1m 3175.0000n 0m 3185.0000n 1m
+ 3195.0000n 0m 3205.0000n 1m 3215.0000n 0m 3225.0000n 1m 3235.0000n 0m 3245.0000n 1m 3255.0000n 0m 3265.0000n 1m
+ 3275.0000n 0m 3285.0000n 1m 3295.0000n 0m 3305.0000n 1m 3315.0000n 0m 3325.0000n 1m 3335.0000n 0m 3345.0000n 1m
+ 3355.0000n 0m 3365.0000n 1m 3375.0000n 0m 3385.0000n 1m 3395.0000n 0m 3405.0000n 1m 3415.0000n 0m 3425.0000n 1m
+ 3435.0000n 0m 3445.0000n 1m 3455.0000n 0m 3465.0000n 1m 3475.0000n 0m 3485.0000n 1m 3495.0000n 0m 3505.0000n 1m
+ 3515.0000n 0m 3525.0000n 1m 3535.0000n 0m 3545.0000n 1m 3555.0000n 0m 3565.0000n 1m 3575.0000n 0m 3585.0000n 1m
+ 3595.0000n 0m 3605.0000n 1m 3615.0000n 0m 3625.0000n 1m 3635.0000n 0m 3645.0000n 1m 3655.0000n 0m 3665.0000n 1m
+ 3675.0000n 0m 3685.0000n 1m 3695.0000n 0m 3705.0000n 1m 3715.0000n 0m 3725.0000n 1m 3735.0000n 0m 3745.0000n 1m
+ 3755.0000n 0m 3765.0000n 1m 3775.0000n 0m 3785.0000n 1m 3795.0000n 0m 3805.0000n 1m 3815.0000n 0m 3825.0000n 1m
+ 3835.0000n 0m 3845.0000n 1m 3855.0000n 0m 3865.0000n 1m 3875.0000n 0m 3885.0000n 1m 3895.0000n 0m 3905.0000n 1m
+ 3915.0000n 0m 3925.0000n 1m 3935.0000n 0m 3945.0000n 1m 3955.0000n 0m 3965.0000n 1m 3975.0000n 0m 3985.0000n 1m
+ 3995.0000n 0m 4005.0000n 1m 4015.0000n 0m 4025.0000n 1m 4035.0000n 0m 4045.0000n 1m 4055.0000n 0m 4065.0000n 1m
+ 4075.0000n 0m 4085.0000n 1m 4095.0000n 0m 4105.0000n 1m 4115.0000n 0m 4125.0000n 1m 4135.0000n 0m 4145.0000n 1m
+ 4155.0000n 0m 4165.0000n 1m 4175.0000n 0m 4185.0000n 1m 4195.0000n 0m 4205.0000n 1m 4215.0000n 0m 4225.0000n 1m
+ 4235.0000n 0m 4245.0000n 1m 4255.0000n 0m 4265.0000n 1m 4275.0000n 0m 4285.0000n 1m 4295.0000n 0m 4305.0000n 1m
+ 4315.0000n 0m 4325.0000n 1m 4335.0000n 0m 4345.0000n 1m 4355.0000n 0m 4365.0000n 1m 4375.0000n 0m 4385.0000n 1m
+ 4395.0000n 0m 4405.0000n 1m 4415.0000n 0m 4425.0000n 1m 4435.0000n 0m 4445.0000n 1m 4455.0000n 0m 4465.0000n 1m
+ 4475.0000n 0m 4485.0000n 1m 4495.0000n 0m 4505.0000n 1m 4515.0000n 0m 4525.0000n 1m 4535.0000n 0m 4545.0000n 1m
+ 4555.0000n 0m 4565.0000n 1m 4575.0000n 0m 4585.0000n 1m 4595.0000n 0m 4605.0000n 1m 4615.0000n 0m 4625.0000n 1m
+ 4635.0000n 0m 4645.0000n 1m 4655.0000n 0m 4665.0000n 1m 4675.0000n 0m 4685.0000n 1m 4695.0000n 0m 4705.0000n 1m
+ 4715.0000n 0m 4725.0000n 1m 4735.0000n 0m 4745.0000n 1m 4755.0000n 0m 4765.0000n 1m 4775.0000n 0m 4785.0000n 1m
+ 4795.0000n 0m 4805.0000n 1m 4815.0000n 0m 4825.0000n 1m 4835.0000n 0m 4845.0000n 1m 4855.0000n 0m 4865.0000n 1m
+ 4875.0000n 0m 4885.0000n 1m 4895.0000n 0m 4905.0000n 1m 4915.0000n 0m 4925.0000n 1m 4935.0000n 0m 4945.0000n 1m
+ 4955.0000n 0m 4965.0000n 1m 4975.0000n 0m 4985.0000n 1m 4995.0000n 0m 5005.0000n 1m 5015.0000n 0m 5025.0000n 1m
+ 5035.0000n 0m 5045.0000n 1m 5055.0000n 0m 5065.0000n 1m 5075.0000n 0m 5085.0000n 1m 5095.0000n 0m 5105.0000n 1m
+ 5115.0000n 0m 5125.0000n 1m 5135.0000n 0m 5145.0000n 1m 5155.0000n 0m 5165.0000n 1m 5175.0000n 0m 5185.0000n 1m
+ 5195.0000n 0m 5205.0000n 1m 5215.0000n 0m 5225.0000n 1m 5235.0000n 0m 5245.0000n 1m 5255.0000n 0m 5265.0000n 1m
+ 5275.0000n 0m 5285.0000n 1m 5295.0000n 0m 5305.0000n 1m 5315.0000n 0m 5325.0000n 1m 5335.0000n 0m 5345.0000n 1m
+ 5355.0000n 0m 5365.0000n 1m 5375.0000n 0m 5385.0000n 1m 5395.0000n 0m 5405.0000n 1m 5415.0000n 0m 5425.0000n 1m
+ 5435.0000n 0m 5445.0000n 1m 5455.0000n 0m 5465.0000n 1m 5475.0000n 0m 5485.0000n 1m 5495.0000n 0m 5505.0000n 1m
+ 5515.0000n 0m 5525.0000n 1m 5535.0000n 0m 5545.0000n 1m 5555.0000n 0m 5565.0000n 1m 5575.0000n 0m 5585.0000n 1m
+ 5595.0000n 0m 5605.0000n 1m 5615.0000n 0m 5625.0000n 1m 5635.0000n 0m 5645.0000n 1m 5655.0000n 0m 5665.0000n 1m
+ 5675.0000n 0m 5685.0000n 1m 5695.0000n 0m 5705.0000n 1m 5715.0000n 0m 5725.0000n 1m 5735.0000n 0m 5745.0000n 1m
+ 5755.0000n 0m 5765.0000n 1m 5775.0000n 0m 5785.0000n 1m 5795.0000n 0m 5805.0000n 1m 5815.0000n 0m 5825.0000n 1m
+ 5835.0000n 0m 5845.0000n 1m 5855.0000n 0m 5865.0000n 1m 5875.0000n 0m 5885.0000n 1m 5895.0000n 0m 5905.0000n 1m
+ 5915.0000n 0m 5925.0000n 1m 5935.0000n 0m 5945.0000n 1m 5955.0000n 0m 5965.0000n 1m 5975.0000n 0m 5985.0000n 1m
+ 5995.0000n 0m 6005.0000n 1m 6015.0000n 0m 6025.0000n 1m 6035.0000n 0m 6045.0000n 1m 6055.0000n 0m 6065.0000n 1m
+ 6075.0000n 0m 6085.0000n 1m 6095.0000n 0m 6105.0000n 1m 6115.0000n 0m 6125.0000n 1m 6135.0000n 0m 6145.0000n 1m
+ 6155.0000n 0m 6165.0000n 1m 6175.0000n 0m 6185.0000n 1m 6195.0000n 0m 6205.0000n 1m 6215.0000n 0m 6225.0000n 1m
+ 6235.0000n 0m 6245.0000n 1m 6255.0000n 0m 6265.0000n 1m 6275.0000n 0m 6285.0000n 1m 6295.0000n 0m 6305.0000n 1m
+ 6315.0000n 0m 6325.0000n 1m 6335.0000n 0m 6345.0000n 1m 6355.0000n 0m 6365.0000n 1m 6375.0000n 0m 6385.0000n 1m
+ 6395.0000n 0m 6405.0000n 1m 6415.0000n 0m 6425.0000n 1m 6435.0000n 0m 6445.0000n 1m 6455.0000n 0m 6465.0000n 1m
+ 6475.0000n 0m 6485.0000n 1m 6495.0000n 0m 6505.0000n 1m 6515.0000n 0m 6525.0000n 1m 6535.0000n 0m 6545.0000n 1m
+ 6555.0000n 0m 6565.0000n 1m 6575.0000n 0m 6585.0000n 1m 6595.0000n 0m 6605.0000n 1m 6615.0000n 0m 6625.0000n 1m
+ 6635.0000n 0m 6645.0000n 1m 6655.0000n 0m 6665.0000n 1m 6675.0000n 0m 6685.0000n 1m 6695.0000n 0m 6705.0000n 1m
+ 6715.0000n 0m 6725.0000n 1m 6735.0000n 0m 6745.0000n 1m 6755.0000n 0m 6765.0000n 1m 6775.0000n 0m 6785.0000n 1m
+ 6795.0000n 0m 6805.0000n 1m 6815.0000n 0m 6825.0000n 1m 6835.0000n 0m 6845.0000n 1m 6855.0000n 0m 6865.0000n 1m
+ 6875.0000n 0m 6885.0000n 1m 6895.0000n 0m 6905.0000n 1m 6915.0000n 0m 6925.0000n 1m 6935.0000n 0m 6945.0000n 1m
+ 6955.0000n 0m 6965.0000n 1m 6975.0000n 0m 6985.0000n 1m 6995.0000n 0m 7005.0000n 1m 7015.0000n 0m 7025.0000n 1m
+ 7035.0000n 0m 7045.0000n 1m 7055.0000n 0m 7065.0000n 1m 7075.0000n 0m 7085.0000n 1m 7095.0000n 0m 7105.0000n 1m
+ 7115.0000n 0m 7125.0000n 1m 7135.0000n 0m 7145.0000n 1m 7155.0000n 0m 7165.0000n 1m 7175.0000n 0m 7185.0000n 1m
+ 7195.0000n 0m 7205.0000n 1m 7215.0000n 0m 7225.0000n 1m 7235.0000n 0m 7245.0000n 1m 7255.0000n 0m 7265.0000n 1m
+ 7275.0000n 0m 7285.0000n 1m 7295.0000n 0m 7305.0000n 1m 7315.0000n 0m 7325.0000n 1m 7335.0000n 0m 7345.0000n 1m
+ 7355.0000n 0m 7365.0000n 1m 7375.0000n 0m 7385.0000n 1m 7395.0000n 0m 7405.0000n 1m 7415.0000n 0m 7425.0000n 1m
+ 7435.0000n 0m 7445.0000n 1m 7455.0000n 0m 7465.0000n 1m 7475.0000n 0m 7485.0000n 1m 7495.0000n 0m 7505.0000n 1m
+ 7515.0000n 0m 7525.0000n 1m 7535.0000n 0m 7545.0000n 1m 7555.0000n 0m 7565.0000n 1m 7575.0000n 0m 7585.0000n 1m
+ 7595.0000n 0m 7605.0000n 1m 7615.0000n 0m 7625.0000n 1m 7635.0000n 0m 7645.0000n 1m 7655.0000n 0m 7665.0000n 1m
+ 7675.0000n 0m 7685.0000n 1m 7695.0000n 0m 7705.0000n 1m 7715.0000n 0m 7725.0000n 1m 7735.0000n 0m 7745.0000n 1m
+ 7755.0000n 0m 7765.0000n 1m 7775.0000n 0m 7785.0000n 1m 7795.0000n 0m 7805.0000n 1m 7815.0000n 0m 7825.0000n 1m
+ 7835.0000n 0m 7845.0000n 1m 7855.0000n 0m 7865.0000n 1m 7875.0000n 0m 7885.0000n 1m 7895.0000n 0m 7905.0000n 1m
+ 7915.0000n 0m 7925.0000n 1m 7935.0000n 0m 7945.0000n 1m 7955.0000n 0m 7965.0000n 1m 7975.0000n 0m 7985.0000n 1m
+ 7995.0000n 0m 8005.0000n 1m 8015.0000n 0m 8025.0000n 1m 8035.0000n 0m 8045.0000n 1m 8055.0000n 0m 8065.0000n 1m
+ 8075.0000n 0m 8085.0000n 1m 8095.0000n 0m 8105.0000n 1m 8115.0000n 0m 8125.0000n 1m 8135.0000n 0m 8145.0000n 1m
+ 8155.0000n 0m 8165.0000n 1m 8175.0000n 0m 8185.0000n 1m 8195.0000n 0m 8205.0000n 1m 8215.0000n 0m 8225.0000n 1m
+ 8235.0000n 0m 8245.0000n 1m 8255.0000n 0m 8265.0000n 1m 8275.0000n 0m 8285.0000n 1m 8295.0000n 0m 8305.0000n 1m
+ 8315.0000n 0m 8325.0000n 1m 8335.0000n 0m 8345.0000n 1m 8355.0000n 0m 8365.0000n 1m 8375.0000n 0m 8385.0000n 1m
+ 8395.0000n 0m 8405.0000n 1m 8415.0000n 0m 8425.0000n 1m 8435.0000n 0m 8445.0000n 1m 8455.0000n 0m 8465.0000n 1m
+ 8475.0000n 0m 8485.0000n 1m 8495.0000n 0m 8505.0000n 1m 8515.0000n 0m 8525.0000n 1m 8535.0000n 0m 8545.0000n 1m
+ 8555.0000n 0m 8565.0000n 1m 8575.0000n 0m 8585.0000n 1m 8595.0000n 0m 8605.0000n 1m 8615.0000n 0m 8625.0000n 1m
+ 8635.0000n 0m 8645.0000n 1m 8655.0000n 0m 8665.0000n 1m 8675.0000n 0m 8685.0000n 1m 8695.0000n 0m 8705.0000n 1m
+ 8715.0000n 0m 8725.0000n 1m 8735.0000n 0m 8745.0000n 1m 8755.0000n 0m 8765.0000n 1m 8775.0000n 0m 8785.0000n 1m
+ 8795.0000n 0m 8805.0000n 1m 8815.0000n 0m 8825.0000n 1m 8835.0000n 0m 8845.0000n 1m 8855.0000n 0m 8865.0000n 1m
+ 8875.0000n 0m 8885.0000n 1m 8895.0000n 0m 8905.0000n 1m 8915.0000n 0m 8925.0000n 1m 8935.0000n 0m 8945.0000n 1m
+ 8955.0000n 0m 8965.0000n 1m 8975.0000n 0m 8985.0000n 1m 8995.0000n 0m 9005.0000n 1m 9015.0000n 0m 9025.0000n 1m
+ 9035.0000n 0m 9045.0000n 1m 9055.0000n 0m 9065.0000n 1m 9075.0000n 0m 9085.0000n 1m 9095.0000n 0m 9105.0000n 1m
+ 9115.0000n 0m 9125.0000n 1m 9135.0000n 0m 9145.0000n 1m 9155.0000n 0m 9165.0000n 1m 9175.0000n 0m 9185.0000n 1m
+ 9195.0000n 0m 9205.0000n 1m 9215.0000n 0m 9225.0000n 1m 9235.0000n 0m 9245.0000n 1m 9255.0000n 0m 9265.0000n 1m
+ 9275.0000n 0m 9285.0000n 1m 9295.0000n 0m 9305.0000n 1m 9315.0000n 0m 9325.0000n 1m 9335.0000n 0m 9345.0000n 1m
+ 9355.0000n 0m 9365.0000n 1m 9375.0000n 0m 9385.0000n 1m 9395.0000n 0m 9405.0000n 1m 9415.0000n 0m 9425.0000n 1m
+ 9435.0000n 0m 9445.0000n 1m 9455.0000n 0m 9465.0000n 1m 9475.0000n 0m 9485.0000n 1m 9495.0000n 0m 9505.0000n 1m
+ 9515.0000n 0m 9525.0000n 1m 9535.0000n 0m 9545.0000n 1m 9555.0000n 0m 9565.0000n 1m 9575.0000n 0m 9585.0000n 1m
+ 9595.0000n 0m 9605.0000n 1m 9615.0000n 0m 9625.0000n 1m 9635.0000n 0m 9645.0000n 1m 9655.0000n 0m 9665.0000n 1m
+ 9675.0000n 0m 9685.0000n 1m 9695.0000n 0m 9705.0000n 1m 9715.0000n 0m 9725.0000n 1m 9735.0000n 0m 9745.0000n 1m
+ 9755.0000n 0m 9765.0000n 1m 9775.0000n 0m 9785.0000n 1m 9795.0000n 0m 9805.0000n 1m 9815.0000n 0m 9825.0000n 1m
+ 9835.0000n 0m 9845.0000n 1m 9855.0000n 0m 9865.0000n 1m 9875.0000n 0m 9885.0000n 1m 9895.0000n 0m 9905.0000n 1m
+ 9915.0000n 0m 9925.0000n 1m 9935.0000n 0m 9945.0000n 1m 9955.0000n 0m 9965.0000n 1m 9975.0000n 0m 9985.0000n 1m
+ 9995.0000n 0m 10005.0000n 1m 10015.0000n 0m 10025.0000n 1m 10035.0000n 0m 10045.0000n 1m 10055.0000n 0m 10065.0000n 1m
+ 10075.0000n 0m 10085.0000n 1m 10095.0000n 0m 10105.0000n 1m 10115.0000n 0m 10125.0000n 1m 10135.0000n 0m 10145.0000n 1m
+ 10155.0000n 0m 10165.0000n 1m 10175.0000n 0m 10185.0000n 1m 10195.0000n 0m 10205.0000n 1m 10215.0000n 0m 10225.0000n 1m
+ 10235.0000n 0m 10245.0000n 1m 10255.0000n 0m 10265.0000n 1m 10275.0000n 0m 10285.0000n 1m 10295.0000n 0m 10305.0000n 1m
+ 10315.0000n 0m 10325.0000n 1m 10335.0000n 0m 10345.0000n 1m 10355.0000n 0m 10365.0000n 1m 10375.0000n 0m 10385.0000n 1m
+ 10395.0000n 0m 10405.0000n 1m 10415.0000n 0m 10425.0000n 1m 10435.0000n 0m 10445.0000n 1m 10455.0000n 0m 10465.0000n 1m
+ 10475.0000n 0m 10485.0000n 1m 10495.0000n 0m 10505.0000n 1m 10515.0000n 0m 10525.0000n 1m 10535.0000n 0m 10545.0000n 1m
+ 10555.0000n 0m 10565.0000n 1m 10575.0000n 0m 10585.0000n 1m 10595.0000n 0m 10605.0000n 1m 10615.0000n 0m 10625.0000n 1m
+ 10635.0000n 0m 10645.0000n 1m 10655.0000n 0m 10665.0000n 1m 10675.0000n 0m 10685.0000n 1m 10695.0000n 0m 10705.0000n 1m
+ 10715.0000n 0m 10725.0000n 1m 10735.0000n 0m 10745.0000n 1m 10755.0000n 0m 10765.0000n 1m 10775.0000n 0m 10785.0000n 1m
+ 10795.0000n 0m 10805.0000n 1m 10815.0000n 0m 10825.0000n 1m 10835.0000n 0m 10845.0000n 1m 10855.0000n 0m 10865.0000n 1m
+ 10875.0000n 0m 10885.0000n 1m 10895.0000n 0m 10905.0000n 1m 10915.0000n 0m 10925.0000n 1m 10935.0000n 0m 10945.0000n 1m
+ 10955.0000n 0m 10965.0000n 1m 10975.0000n 0m 10985.0000n 1m 10995.0000n 0m 11005.0000n 1m 11015.0000n 0m 11025.0000n 1m
+ 11035.0000n 0m 11045.0000n 1m 11055.0000n 0m 11065.0000n 1m 11075.0000n 0m 11085.0000n 1m 11095.0000n 0m 11105.0000n 1m
+ 11115.0000n 0m 11125.0000n 1m 11135.0000n 0m 11145.0000n 1m 11155.0000n 0m 11165.0000n 1m 11175.0000n 0m 11185.0000n 1m
+ 11195.0000n 0m 11205.0000n 1m 11215.0000n 0m 11225.0000n 1m 11235.0000n 0m 11245.0000n 1m 11255.0000n 0m 11265.0000n 1m
+ 11275.0000n 0m 11285.0000n 1m 11295.0000n 0m 11305.0000n 1m 11315.0000n 0m 11325.0000n 1m 11335.0000n 0m 11345.0000n 1m
+ 11355.0000n 0m 11365.0000n 1m 11375.0000n 0m 11385.0000n 1m 11395.0000n 0m 11405.0000n 1m 11415.0000n 0m 11425.0000n 1m
+ 11435.0000n 0m 11445.0000n 1m 11455.0000n 0m 11465.0000n 1m 11475.0000n 0m 11485.0000n 1m 11495.0000n 0m 11505.0000n 1m
+ 11515.0000n 0m 11525.0000n 1m 11535.0000n 0m 11545.0000n 1m 11555.0000n 0m 11565.0000n 1m 11575.0000n 0m 11585.0000n 1m
+ 11595.0000n 0m 11605.0000n 1m 11615.0000n 0m 11625.0000n 1m 11635.0000n 0m 11645.0000n 1m 11655.0000n 0m 11665.0000n 1m
+ 11675.0000n 0m 11685.0000n 1m 11695.0000n 0m 11705.0000n 1m 11715.0000n 0m 11725.0000n 1m 11735.0000n 0m 11745.0000n 1m
+ 11755.0000n 0m 11765.0000n 1m 11775.0000n 0m 11785.0000n 1m 11795.0000n 0m 11805.0000n 1m 11815.0000n 0m 11825.0000n 1m
+ 11835.0000n 0m 11845.0000n 1m 11855.0000n 0m 11865.0000n 1m 11875.0000n 0m 11885.0000n 1m 11895.0000n 0m 11905.0000n 1m
+ 11915.0000n 0m 11925.0000n 1m 11935.0000n 0m 11945.0000n 1m 11955.0000n 0m 11965.0000n 1m 11975.0000n 0m 11985.0000n 1m
+ 11995.0000n 0m
+ )
rramp_cap ramp_cap 0 1meg

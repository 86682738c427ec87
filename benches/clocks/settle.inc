* ------------------------------------------------------------------
* settle.inc  phase clocks, 13 cycles
* ------------------------------------------------------------------
* typed out by benches/clocks.py; edit that script, not this file
* amplify phases of 500 ns from 2299.5, 2901 ns; the last cycle ends at 3403 ns
vp1 p1 0 pwl(0n {vdd} 0.2n {vdd} 97.8n {vdd} 98n 0 200n 0 200.2n {vdd} 297.8n {vdd} 298n 0 400n 0 400.2n {vdd} 497.8n {vdd} 498n 0 600n 0 600.2n {vdd} 697.8n {vdd} 698n 0 800n 0 800.2n {vdd} 897.8n {vdd} 898n 0 1000n 0 1000.2n {vdd} 1097.8n {vdd} 1098n 0 1200n 0 1200.2n {vdd} 1297.8n {vdd} 1298n 0 1400n 0 1400.2n {vdd} 1497.8n {vdd} 1498n 0 1600n 0 1600.2n {vdd} 1697.8n {vdd} 1698n 0 1800n 0 1800.2n {vdd} 1897.8n {vdd} 1898n 0 2000n 0 2000.2n {vdd} 2097.8n {vdd} 2098n 0 2200n 0 2200.2n {vdd} 2297.8n {vdd} 2298n 0 2801.5n 0 2801.7n {vdd} 2899.3n {vdd} 2899.5n 0)
vp1d p1d 0 pwl(0n {vdd} 0.2n {vdd} 98.6n {vdd} 98.8n 0 200n 0 200.2n {vdd} 298.6n {vdd} 298.8n 0 400n 0 400.2n {vdd} 498.6n {vdd} 498.8n 0 600n 0 600.2n {vdd} 698.6n {vdd} 698.8n 0 800n 0 800.2n {vdd} 898.6n {vdd} 898.8n 0 1000n 0 1000.2n {vdd} 1098.6n {vdd} 1098.8n 0 1200n 0 1200.2n {vdd} 1298.6n {vdd} 1298.8n 0 1400n 0 1400.2n {vdd} 1498.6n {vdd} 1498.8n 0 1600n 0 1600.2n {vdd} 1698.6n {vdd} 1698.8n 0 1800n 0 1800.2n {vdd} 1898.6n {vdd} 1898.8n 0 2000n 0 2000.2n {vdd} 2098.6n {vdd} 2098.8n 0 2200n 0 2200.2n {vdd} 2298.6n {vdd} 2298.8n 0 2801.5n 0 2801.7n {vdd} 2900.1n {vdd} 2900.3n 0)
vp2 p2 0 pwl(0n 0 99.4n 0 99.6n {vdd} 198n {vdd} 198.2n 0 299.4n 0 299.6n {vdd} 398n {vdd} 398.2n 0 499.4n 0 499.6n {vdd} 598n {vdd} 598.2n 0 699.4n 0 699.6n {vdd} 798n {vdd} 798.2n 0 899.4n 0 899.6n {vdd} 998n {vdd} 998.2n 0 1099.4n 0 1099.6n {vdd} 1198n {vdd} 1198.2n 0 1299.4n 0 1299.6n {vdd} 1398n {vdd} 1398.2n 0 1499.4n 0 1499.6n {vdd} 1598n {vdd} 1598.2n 0 1699.4n 0 1699.6n {vdd} 1798n {vdd} 1798.2n 0 1899.4n 0 1899.6n {vdd} 1998n {vdd} 1998.2n 0 2099.4n 0 2099.6n {vdd} 2198n {vdd} 2198.2n 0 2299.4n 0 2299.6n {vdd} 2799.5n {vdd} 2799.7n 0 2900.9n 0 2901.1n {vdd} 3401n {vdd} 3401.2n 0)
vp2d p2d 0 pwl(0n 0 99.4n 0 99.6n {vdd} 198.6n {vdd} 198.8n 0 299.4n 0 299.6n {vdd} 398.6n {vdd} 398.8n 0 499.4n 0 499.6n {vdd} 598.6n {vdd} 598.8n 0 699.4n 0 699.6n {vdd} 798.6n {vdd} 798.8n 0 899.4n 0 899.6n {vdd} 998.6n {vdd} 998.8n 0 1099.4n 0 1099.6n {vdd} 1198.6n {vdd} 1198.8n 0 1299.4n 0 1299.6n {vdd} 1398.6n {vdd} 1398.8n 0 1499.4n 0 1499.6n {vdd} 1598.6n {vdd} 1598.8n 0 1699.4n 0 1699.6n {vdd} 1798.6n {vdd} 1798.8n 0 1899.4n 0 1899.6n {vdd} 1998.6n {vdd} 1998.8n 0 2099.4n 0 2099.6n {vdd} 2198.6n {vdd} 2198.8n 0 2299.4n 0 2299.6n {vdd} 2800.1n {vdd} 2800.3n 0 2900.9n 0 2901.1n {vdd} 3401.6n {vdd} 3401.8n 0)
.param judged_cycle1 = 2200n
.param judged_cycle2 = 2801.5n
.csparam judged_amp1 = 2299.5n
.csparam judged_amp2 = 2901n
.csparam record_end = 3402n
vtick tick 0 pwl(0 0 2298.5n 0 2299n 1 2299.5n 0 2300n 1 2300.5n 0 2301n 1 2301.5n 0 2302n 1 2302.5n 0 2303n 1 2303.5n 0
+ 2304n 1 2304.5n 0 2305n 1 2305.5n 0 2306n 1 2306.5n 0 2307n 1 2307.5n 0 2308n 1 2308.5n 0 2309n 1 2309.5n 0
+ 2310n 1 2310.5n 0 2311n 1 2311.5n 0 2312n 1 2312.5n 0 2313n 1 2313.5n 0 2314n 1 2314.5n 0 2315n 1 2315.5n 0
+ 2316n 1 2316.5n 0 2317n 1 2317.5n 0 2318n 1 2318.5n 0 2319n 1 2319.5n 0 2320n 1 2320.5n 0 2321n 1 2321.5n 0
+ 2322n 1 2322.5n 0 2323n 1 2323.5n 0 2324n 1 2324.5n 0 2325n 1 2325.5n 0 2326n 1 2326.5n 0 2327n 1 2327.5n 0
+ 2328n 1 2328.5n 0 2329n 1 2329.5n 0 2330n 1 2330.5n 0 2331n 1 2331.5n 0 2332n 1 2332.5n 0 2333n 1 2333.5n 0
+ 2334n 1 2334.5n 0 2335n 1 2335.5n 0 2336n 1 2336.5n 0 2337n 1 2337.5n 0 2338n 1 2338.5n 0 2339n 1 2339.5n 0
+ 2340n 1 2340.5n 0 2341n 1 2341.5n 0 2342n 1 2342.5n 0 2343n 1 2343.5n 0 2344n 1 2344.5n 0 2345n 1 2345.5n 0
+ 2346n 1 2346.5n 0 2347n 1 2347.5n 0 2348n 1 2348.5n 0 2349n 1 2349.5n 0 2350n 1 2350.5n 0 2351n 1 2351.5n 0
+ 2352n 1 2352.5n 0 2353n 1 2353.5n 0 2354n 1 2354.5n 0 2355n 1 2355.5n 0 2356n 1 2356.5n 0 2357n 1 2357.5n 0
+ 2358n 1 2358.5n 0 2359n 1 2359.5n 0 2360n 1 2360.5n 0 2361n 1 2361.5n 0 2362n 1 2362.5n 0 2363n 1 2363.5n 0
+ 2364n 1 2364.5n 0 2365n 1 2365.5n 0 2366n 1 2366.5n 0 2367n 1 2367.5n 0 2368n 1 2368.5n 0 2369n 1 2369.5n 0
+ 2370n 1 2370.5n 0 2371n 1 2371.5n 0 2372n 1 2372.5n 0 2373n 1 2373.5n 0 2374n 1 2374.5n 0 2375n 1 2375.5n 0
+ 2376n 1 2376.5n 0 2377n 1 2377.5n 0 2378n 1 2378.5n 0 2379n 1 2379.5n 0 2380n 1 2380.5n 0 2900n 1 2900.5n 0
+ 2901n 1 2901.5n 0 2902n 1 2902.5n 0 2903n 1 2903.5n 0 2904n 1 2904.5n 0 2905n 1 2905.5n 0 2906n 1 2906.5n 0
+ 2907n 1 2907.5n 0 2908n 1 2908.5n 0 2909n 1 2909.5n 0 2910n 1 2910.5n 0 2911n 1 2911.5n 0 2912n 1 2912.5n 0
+ 2913n 1 2913.5n 0 2914n 1 2914.5n 0 2915n 1 2915.5n 0 2916n 1 2916.5n 0 2917n 1 2917.5n 0 2918n 1 2918.5n 0
+ 2919n 1 2919.5n 0 2920n 1 2920.5n 0 2921n 1 2921.5n 0 2922n 1 2922.5n 0 2923n 1 2923.5n 0 2924n 1 2924.5n 0
+ 2925n 1 2925.5n 0 2926n 1 2926.5n 0 2927n 1 2927.5n 0 2928n 1 2928.5n 0 2929n 1 2929.5n 0 2930n 1 2930.5n 0
+ 2931n 1 2931.5n 0 2932n 1 2932.5n 0 2933n 1 2933.5n 0 2934n 1 2934.5n 0 2935n 1 2935.5n 0 2936n 1 2936.5n 0
+ 2937n 1 2937.5n 0 2938n 1 2938.5n 0 2939n 1 2939.5n 0 2940n 1 2940.5n 0 2941n 1 2941.5n 0 2942n 1 2942.5n 0
+ 2943n 1 2943.5n 0 2944n 1 2944.5n 0 2945n 1 2945.5n 0 2946n 1 2946.5n 0 2947n 1 2947.5n 0 2948n 1 2948.5n 0
+ 2949n 1 2949.5n 0 2950n 1 2950.5n 0 2951n 1 2951.5n 0 2952n 1 2952.5n 0 2953n 1 2953.5n 0 2954n 1 2954.5n 0
+ 2955n 1 2955.5n 0 2956n 1 2956.5n 0 2957n 1 2957.5n 0 2958n 1 2958.5n 0 2959n 1 2959.5n 0 2960n 1 2960.5n 0
+ 2961n 1 2961.5n 0 2962n 1 2962.5n 0 2963n 1 2963.5n 0 2964n 1 2964.5n 0 2965n 1 2965.5n 0 2966n 1 2966.5n 0
+ 2967n 1 2967.5n 0 2968n 1 2968.5n 0 2969n 1 2969.5n 0 2970n 1 2970.5n 0 2971n 1 2971.5n 0 2972n 1 2972.5n 0
+ 2973n 1 2973.5n 0 2974n 1 2974.5n 0 2975n 1 2975.5n 0 2976n 1 2976.5n 0 2977n 1 2977.5n 0 2978n 1 2978.5n 0
+ 2979n 1 2979.5n 0 2980n 1 2980.5n 0 2981n 1 2981.5n 0 2982n 1)
rtick tick 0 1meg

* ------------------------------------------------------------------
* stage.inc  phase clocks, 38 cycles
* ------------------------------------------------------------------
* typed out by benches/clocks.py; edit that script, not this file
* amplify phases of 500 ns from 2099.5, 4101, 6102.5, 8104 ns; the last cycle ends at 9206 ns
vp1 p1 0 pwl(0n {vdd} 0.2n {vdd} 97.8n {vdd} 98n 0 200n 0 200.2n {vdd} 297.8n {vdd} 298n 0 400n 0 400.2n {vdd} 497.8n {vdd} 498n 0 600n 0 600.2n {vdd} 697.8n {vdd} 698n 0 800n 0 800.2n {vdd} 897.8n {vdd} 898n 0 1000n 0 1000.2n {vdd} 1097.8n {vdd} 1098n 0 1200n 0 1200.2n {vdd} 1297.8n {vdd} 1298n 0 1400n 0 1400.2n {vdd} 1497.8n {vdd} 1498n 0 1600n 0 1600.2n {vdd} 1697.8n {vdd} 1698n 0 1800n 0 1800.2n {vdd} 1897.8n {vdd} 1898n 0 2000n 0 2000.2n {vdd} 2097.8n {vdd} 2098n 0 2601.5n 0 2601.7n {vdd} 2699.3n {vdd} 2699.5n 0 2801.5n 0 2801.7n {vdd} 2899.3n {vdd} 2899.5n 0 3001.5n 0 3001.7n {vdd} 3099.3n {vdd} 3099.5n 0 3201.5n 0 3201.7n {vdd} 3299.3n {vdd} 3299.5n 0 3401.5n 0 3401.7n {vdd} 3499.3n {vdd} 3499.5n 0 3601.5n 0 3601.7n {vdd} 3699.3n {vdd} 3699.5n 0 3801.5n 0 3801.7n {vdd} 3899.3n {vdd} 3899.5n 0 4001.5n 0 4001.7n {vdd} 4099.3n {vdd} 4099.5n 0 4603n 0 4603.2n {vdd} 4700.8n {vdd} 4701n 0 4803n 0 4803.2n {vdd} 4900.8n {vdd} 4901n 0 5003n 0 5003.2n {vdd} 5100.8n {vdd} 5101n 0 5203n 0 5203.2n {vdd} 5300.8n {vdd} 5301n 0 5403n 0 5403.2n {vdd} 5500.8n {vdd} 5501n 0 5603n 0 5603.2n {vdd} 5700.8n {vdd} 5701n 0 5803n 0 5803.2n {vdd} 5900.8n {vdd} 5901n 0 6003n 0 6003.2n {vdd} 6100.8n {vdd} 6101n 0 6604.5n 0 6604.7n {vdd} 6702.3n {vdd} 6702.5n 0 6804.5n 0 6804.7n {vdd} 6902.3n {vdd} 6902.5n 0 7004.5n 0 7004.7n {vdd} 7102.3n {vdd} 7102.5n 0 7204.5n 0 7204.7n {vdd} 7302.3n {vdd} 7302.5n 0 7404.5n 0 7404.7n {vdd} 7502.3n {vdd} 7502.5n 0 7604.5n 0 7604.7n {vdd} 7702.3n {vdd} 7702.5n 0 7804.5n 0 7804.7n {vdd} 7902.3n {vdd} 7902.5n 0 8004.5n 0 8004.7n {vdd} 8102.3n {vdd} 8102.5n 0 8606n 0 8606.2n {vdd} 8703.8n {vdd} 8704n 0 8806n 0 8806.2n {vdd} 8903.8n {vdd} 8904n 0 9006n 0 9006.2n {vdd} 9103.8n {vdd} 9104n 0)
vp1d p1d 0 pwl(0n {vdd} 0.2n {vdd} 98.6n {vdd} 98.8n 0 200n 0 200.2n {vdd} 298.6n {vdd} 298.8n 0 400n 0 400.2n {vdd} 498.6n {vdd} 498.8n 0 600n 0 600.2n {vdd} 698.6n {vdd} 698.8n 0 800n 0 800.2n {vdd} 898.6n {vdd} 898.8n 0 1000n 0 1000.2n {vdd} 1098.6n {vdd} 1098.8n 0 1200n 0 1200.2n {vdd} 1298.6n {vdd} 1298.8n 0 1400n 0 1400.2n {vdd} 1498.6n {vdd} 1498.8n 0 1600n 0 1600.2n {vdd} 1698.6n {vdd} 1698.8n 0 1800n 0 1800.2n {vdd} 1898.6n {vdd} 1898.8n 0 2000n 0 2000.2n {vdd} 2098.6n {vdd} 2098.8n 0 2601.5n 0 2601.7n {vdd} 2700.1n {vdd} 2700.3n 0 2801.5n 0 2801.7n {vdd} 2900.1n {vdd} 2900.3n 0 3001.5n 0 3001.7n {vdd} 3100.1n {vdd} 3100.3n 0 3201.5n 0 3201.7n {vdd} 3300.1n {vdd} 3300.3n 0 3401.5n 0 3401.7n {vdd} 3500.1n {vdd} 3500.3n 0 3601.5n 0 3601.7n {vdd} 3700.1n {vdd} 3700.3n 0 3801.5n 0 3801.7n {vdd} 3900.1n {vdd} 3900.3n 0 4001.5n 0 4001.7n {vdd} 4100.1n {vdd} 4100.3n 0 4603n 0 4603.2n {vdd} 4701.6n {vdd} 4701.8n 0 4803n 0 4803.2n {vdd} 4901.6n {vdd} 4901.8n 0 5003n 0 5003.2n {vdd} 5101.6n {vdd} 5101.8n 0 5203n 0 5203.2n {vdd} 5301.6n {vdd} 5301.8n 0 5403n 0 5403.2n {vdd} 5501.6n {vdd} 5501.8n 0 5603n 0 5603.2n {vdd} 5701.6n {vdd} 5701.8n 0 5803n 0 5803.2n {vdd} 5901.6n {vdd} 5901.8n 0 6003n 0 6003.2n {vdd} 6101.6n {vdd} 6101.8n 0 6604.5n 0 6604.7n {vdd} 6703.1n {vdd} 6703.3n 0 6804.5n 0 6804.7n {vdd} 6903.1n {vdd} 6903.3n 0 7004.5n 0 7004.7n {vdd} 7103.1n {vdd} 7103.3n 0 7204.5n 0 7204.7n {vdd} 7303.1n {vdd} 7303.3n 0 7404.5n 0 7404.7n {vdd} 7503.1n {vdd} 7503.3n 0 7604.5n 0 7604.7n {vdd} 7703.1n {vdd} 7703.3n 0 7804.5n 0 7804.7n {vdd} 7903.1n {vdd} 7903.3n 0 8004.5n 0 8004.7n {vdd} 8103.1n {vdd} 8103.3n 0 8606n 0 8606.2n {vdd} 8704.6n {vdd} 8704.8n 0 8806n 0 8806.2n {vdd} 8904.6n {vdd} 8904.8n 0 9006n 0 9006.2n {vdd} 9104.6n {vdd} 9104.8n 0)
vp2 p2 0 pwl(0n 0 99.4n 0 99.6n {vdd} 198n {vdd} 198.2n 0 299.4n 0 299.6n {vdd} 398n {vdd} 398.2n 0 499.4n 0 499.6n {vdd} 598n {vdd} 598.2n 0 699.4n 0 699.6n {vdd} 798n {vdd} 798.2n 0 899.4n 0 899.6n {vdd} 998n {vdd} 998.2n 0 1099.4n 0 1099.6n {vdd} 1198n {vdd} 1198.2n 0 1299.4n 0 1299.6n {vdd} 1398n {vdd} 1398.2n 0 1499.4n 0 1499.6n {vdd} 1598n {vdd} 1598.2n 0 1699.4n 0 1699.6n {vdd} 1798n {vdd} 1798.2n 0 1899.4n 0 1899.6n {vdd} 1998n {vdd} 1998.2n 0 2099.4n 0 2099.6n {vdd} 2599.5n {vdd} 2599.7n 0 2700.9n 0 2701.1n {vdd} 2799.5n {vdd} 2799.7n 0 2900.9n 0 2901.1n {vdd} 2999.5n {vdd} 2999.7n 0 3100.9n 0 3101.1n {vdd} 3199.5n {vdd} 3199.7n 0 3300.9n 0 3301.1n {vdd} 3399.5n {vdd} 3399.7n 0 3500.9n 0 3501.1n {vdd} 3599.5n {vdd} 3599.7n 0 3700.9n 0 3701.1n {vdd} 3799.5n {vdd} 3799.7n 0 3900.9n 0 3901.1n {vdd} 3999.5n {vdd} 3999.7n 0 4100.9n 0 4101.1n {vdd} 4601n {vdd} 4601.2n 0 4702.4n 0 4702.6n {vdd} 4801n {vdd} 4801.2n 0 4902.4n 0 4902.6n {vdd} 5001n {vdd} 5001.2n 0 5102.4n 0 5102.6n {vdd} 5201n {vdd} 5201.2n 0 5302.4n 0 5302.6n {vdd} 5401n {vdd} 5401.2n 0 5502.4n 0 5502.6n {vdd} 5601n {vdd} 5601.2n 0 5702.4n 0 5702.6n {vdd} 5801n {vdd} 5801.2n 0 5902.4n 0 5902.6n {vdd} 6001n {vdd} 6001.2n 0 6102.4n 0 6102.6n {vdd} 6602.5n {vdd} 6602.7n 0 6703.9n 0 6704.1n {vdd} 6802.5n {vdd} 6802.7n 0 6903.9n 0 6904.1n {vdd} 7002.5n {vdd} 7002.7n 0 7103.9n 0 7104.1n {vdd} 7202.5n {vdd} 7202.7n 0 7303.9n 0 7304.1n {vdd} 7402.5n {vdd} 7402.7n 0 7503.9n 0 7504.1n {vdd} 7602.5n {vdd} 7602.7n 0 7703.9n 0 7704.1n {vdd} 7802.5n {vdd} 7802.7n 0 7903.9n 0 7904.1n {vdd} 8002.5n {vdd} 8002.7n 0 8103.9n 0 8104.1n {vdd} 8604n {vdd} 8604.2n 0 8705.4n 0 8705.6n {vdd} 8804n {vdd} 8804.2n 0 8905.4n 0 8905.6n {vdd} 9004n {vdd} 9004.2n 0 9105.4n 0 9105.6n {vdd} 9204n {vdd} 9204.2n 0)
vp2d p2d 0 pwl(0n 0 99.4n 0 99.6n {vdd} 198.6n {vdd} 198.8n 0 299.4n 0 299.6n {vdd} 398.6n {vdd} 398.8n 0 499.4n 0 499.6n {vdd} 598.6n {vdd} 598.8n 0 699.4n 0 699.6n {vdd} 798.6n {vdd} 798.8n 0 899.4n 0 899.6n {vdd} 998.6n {vdd} 998.8n 0 1099.4n 0 1099.6n {vdd} 1198.6n {vdd} 1198.8n 0 1299.4n 0 1299.6n {vdd} 1398.6n {vdd} 1398.8n 0 1499.4n 0 1499.6n {vdd} 1598.6n {vdd} 1598.8n 0 1699.4n 0 1699.6n {vdd} 1798.6n {vdd} 1798.8n 0 1899.4n 0 1899.6n {vdd} 1998.6n {vdd} 1998.8n 0 2099.4n 0 2099.6n {vdd} 2600.1n {vdd} 2600.3n 0 2700.9n 0 2701.1n {vdd} 2800.1n {vdd} 2800.3n 0 2900.9n 0 2901.1n {vdd} 3000.1n {vdd} 3000.3n 0 3100.9n 0 3101.1n {vdd} 3200.1n {vdd} 3200.3n 0 3300.9n 0 3301.1n {vdd} 3400.1n {vdd} 3400.3n 0 3500.9n 0 3501.1n {vdd} 3600.1n {vdd} 3600.3n 0 3700.9n 0 3701.1n {vdd} 3800.1n {vdd} 3800.3n 0 3900.9n 0 3901.1n {vdd} 4000.1n {vdd} 4000.3n 0 4100.9n 0 4101.1n {vdd} 4601.6n {vdd} 4601.8n 0 4702.4n 0 4702.6n {vdd} 4801.6n {vdd} 4801.8n 0 4902.4n 0 4902.6n {vdd} 5001.6n {vdd} 5001.8n 0 5102.4n 0 5102.6n {vdd} 5201.6n {vdd} 5201.8n 0 5302.4n 0 5302.6n {vdd} 5401.6n {vdd} 5401.8n 0 5502.4n 0 5502.6n {vdd} 5601.6n {vdd} 5601.8n 0 5702.4n 0 5702.6n {vdd} 5801.6n {vdd} 5801.8n 0 5902.4n 0 5902.6n {vdd} 6001.6n {vdd} 6001.8n 0 6102.4n 0 6102.6n {vdd} 6603.1n {vdd} 6603.3n 0 6703.9n 0 6704.1n {vdd} 6803.1n {vdd} 6803.3n 0 6903.9n 0 6904.1n {vdd} 7003.1n {vdd} 7003.3n 0 7103.9n 0 7104.1n {vdd} 7203.1n {vdd} 7203.3n 0 7303.9n 0 7304.1n {vdd} 7403.1n {vdd} 7403.3n 0 7503.9n 0 7504.1n {vdd} 7603.1n {vdd} 7603.3n 0 7703.9n 0 7704.1n {vdd} 7803.1n {vdd} 7803.3n 0 7903.9n 0 7904.1n {vdd} 8003.1n {vdd} 8003.3n 0 8103.9n 0 8104.1n {vdd} 8604.6n {vdd} 8604.8n 0 8705.4n 0 8705.6n {vdd} 8804.6n {vdd} 8804.8n 0 8905.4n 0 8905.6n {vdd} 9004.6n {vdd} 9004.8n 0 9105.4n 0 9105.6n {vdd} 9204.6n {vdd} 9204.8n 0)
.param judged_cycle1 = 2000n
.param judged_cycle2 = 4001.5n
.param judged_cycle3 = 6003n
.param judged_cycle4 = 8004.5n
.csparam judged_amp1 = 2099.5n
.csparam judged_amp2 = 4101n
.csparam judged_amp3 = 6102.5n
.csparam judged_amp4 = 8104n
.csparam record_end = 9205n
vtick tick 0 pwl(0 0 2098.5n 0 2099n 1 2099.5n 0 2100n 1 2100.5n 0 2101n 1 2101.5n 0 2102n 1 2102.5n 0 2103n 1 2103.5n 0
+ 2104n 1 2104.5n 0 2105n 1 2105.5n 0 2106n 1 2106.5n 0 2107n 1 2107.5n 0 2108n 1 2108.5n 0 2109n 1 2109.5n 0
+ 2110n 1 2110.5n 0 2111n 1 2111.5n 0 2112n 1 2112.5n 0 2113n 1 2113.5n 0 2114n 1 2114.5n 0 2115n 1 2115.5n 0
+ 2116n 1 2116.5n 0 2117n 1 2117.5n 0 2118n 1 2118.5n 0 2119n 1 2119.5n 0 2120n 1 2120.5n 0 2121n 1 2121.5n 0
+ 2122n 1 2122.5n 0 2123n 1 2123.5n 0 2124n 1 2124.5n 0 2125n 1 2125.5n 0 2126n 1 2126.5n 0 2127n 1 2127.5n 0
+ 2128n 1 2128.5n 0 2129n 1 2129.5n 0 2130n 1 2130.5n 0 2131n 1 2131.5n 0 2132n 1 2132.5n 0 2133n 1 2133.5n 0
+ 2134n 1 2134.5n 0 2135n 1 2135.5n 0 2136n 1 2136.5n 0 2137n 1 2137.5n 0 2138n 1 2138.5n 0 2139n 1 2139.5n 0
+ 2140n 1 2140.5n 0 2141n 1 2141.5n 0 2142n 1 2142.5n 0 2143n 1 2143.5n 0 2144n 1 2144.5n 0 2145n 1 2145.5n 0
+ 2146n 1 2146.5n 0 2147n 1 2147.5n 0 2148n 1 2148.5n 0 2149n 1 2149.5n 0 2150n 1 2150.5n 0 2151n 1 2151.5n 0
+ 2152n 1 2152.5n 0 2153n 1 2153.5n 0 2154n 1 2154.5n 0 2155n 1 2155.5n 0 2156n 1 2156.5n 0 2157n 1 2157.5n 0
+ 2158n 1 2158.5n 0 2159n 1 2159.5n 0 2160n 1 2160.5n 0 2161n 1 2161.5n 0 2162n 1 2162.5n 0 2163n 1 2163.5n 0
+ 2164n 1 2164.5n 0 2165n 1 2165.5n 0 2166n 1 2166.5n 0 2167n 1 2167.5n 0 2168n 1 2168.5n 0 2169n 1 2169.5n 0
+ 2170n 1 2170.5n 0 2171n 1 2171.5n 0 2172n 1 2172.5n 0 2173n 1 2173.5n 0 2174n 1 2174.5n 0 2175n 1 2175.5n 0
+ 2176n 1 2176.5n 0 2177n 1 2177.5n 0 2178n 1 2178.5n 0 2179n 1 2179.5n 0 2180n 1 2180.5n 0 4100n 1 4100.5n 0
+ 4101n 1 4101.5n 0 4102n 1 4102.5n 0 4103n 1 4103.5n 0 4104n 1 4104.5n 0 4105n 1 4105.5n 0 4106n 1 4106.5n 0
+ 4107n 1 4107.5n 0 4108n 1 4108.5n 0 4109n 1 4109.5n 0 4110n 1 4110.5n 0 4111n 1 4111.5n 0 4112n 1 4112.5n 0
+ 4113n 1 4113.5n 0 4114n 1 4114.5n 0 4115n 1 4115.5n 0 4116n 1 4116.5n 0 4117n 1 4117.5n 0 4118n 1 4118.5n 0
+ 4119n 1 4119.5n 0 4120n 1 4120.5n 0 4121n 1 4121.5n 0 4122n 1 4122.5n 0 4123n 1 4123.5n 0 4124n 1 4124.5n 0
+ 4125n 1 4125.5n 0 4126n 1 4126.5n 0 4127n 1 4127.5n 0 4128n 1 4128.5n 0 4129n 1 4129.5n 0 4130n 1 4130.5n 0
+ 4131n 1 4131.5n 0 4132n 1 4132.5n 0 4133n 1 4133.5n 0 4134n 1 4134.5n 0 4135n 1 4135.5n 0 4136n 1 4136.5n 0
+ 4137n 1 4137.5n 0 4138n 1 4138.5n 0 4139n 1 4139.5n 0 4140n 1 4140.5n 0 4141n 1 4141.5n 0 4142n 1 4142.5n 0
+ 4143n 1 4143.5n 0 4144n 1 4144.5n 0 4145n 1 4145.5n 0 4146n 1 4146.5n 0 4147n 1 4147.5n 0 4148n 1 4148.5n 0
+ 4149n 1 4149.5n 0 4150n 1 4150.5n 0 4151n 1 4151.5n 0 4152n 1 4152.5n 0 4153n 1 4153.5n 0 4154n 1 4154.5n 0
+ 4155n 1 4155.5n 0 4156n 1 4156.5n 0 4157n 1 4157.5n 0 4158n 1 4158.5n 0 4159n 1 4159.5n 0 4160n 1 4160.5n 0
+ 4161n 1 4161.5n 0 4162n 1 4162.5n 0 4163n 1 4163.5n 0 4164n 1 4164.5n 0 4165n 1 4165.5n 0 4166n 1 4166.5n 0
+ 4167n 1 4167.5n 0 4168n 1 4168.5n 0 4169n 1 4169.5n 0 4170n 1 4170.5n 0 4171n 1 4171.5n 0 4172n 1 4172.5n 0
+ 4173n 1 4173.5n 0 4174n 1 4174.5n 0 4175n 1 4175.5n 0 4176n 1 4176.5n 0 4177n 1 4177.5n 0 4178n 1 4178.5n 0
+ 4179n 1 4179.5n 0 4180n 1 4180.5n 0 4181n 1 4181.5n 0 4182n 1 6101.5n 0 6102n 1 6102.5n 0 6103n 1 6103.5n 0
+ 6104n 1 6104.5n 0 6105n 1 6105.5n 0 6106n 1 6106.5n 0 6107n 1 6107.5n 0 6108n 1 6108.5n 0 6109n 1 6109.5n 0
+ 6110n 1 6110.5n 0 6111n 1 6111.5n 0 6112n 1 6112.5n 0 6113n 1 6113.5n 0 6114n 1 6114.5n 0 6115n 1 6115.5n 0
+ 6116n 1 6116.5n 0 6117n 1 6117.5n 0 6118n 1 6118.5n 0 6119n 1 6119.5n 0 6120n 1 6120.5n 0 6121n 1 6121.5n 0
+ 6122n 1 6122.5n 0 6123n 1 6123.5n 0 6124n 1 6124.5n 0 6125n 1 6125.5n 0 6126n 1 6126.5n 0 6127n 1 6127.5n 0
+ 6128n 1 6128.5n 0 6129n 1 6129.5n 0 6130n 1 6130.5n 0 6131n 1 6131.5n 0 6132n 1 6132.5n 0 6133n 1 6133.5n 0
+ 6134n 1 6134.5n 0 6135n 1 6135.5n 0 6136n 1 6136.5n 0 6137n 1 6137.5n 0 6138n 1 6138.5n 0 6139n 1 6139.5n 0
+ 6140n 1 6140.5n 0 6141n 1 6141.5n 0 6142n 1 6142.5n 0 6143n 1 6143.5n 0 6144n 1 6144.5n 0 6145n 1 6145.5n 0
+ 6146n 1 6146.5n 0 6147n 1 6147.5n 0 6148n 1 6148.5n 0 6149n 1 6149.5n 0 6150n 1 6150.5n 0 6151n 1 6151.5n 0
+ 6152n 1 6152.5n 0 6153n 1 6153.5n 0 6154n 1 6154.5n 0 6155n 1 6155.5n 0 6156n 1 6156.5n 0 6157n 1 6157.5n 0
+ 6158n 1 6158.5n 0 6159n 1 6159.5n 0 6160n 1 6160.5n 0 6161n 1 6161.5n 0 6162n 1 6162.5n 0 6163n 1 6163.5n 0
+ 6164n 1 6164.5n 0 6165n 1 6165.5n 0 6166n 1 6166.5n 0 6167n 1 6167.5n 0 6168n 1 6168.5n 0 6169n 1 6169.5n 0
+ 6170n 1 6170.5n 0 6171n 1 6171.5n 0 6172n 1 6172.5n 0 6173n 1 6173.5n 0 6174n 1 6174.5n 0 6175n 1 6175.5n 0
+ 6176n 1 6176.5n 0 6177n 1 6177.5n 0 6178n 1 6178.5n 0 6179n 1 6179.5n 0 6180n 1 6180.5n 0 6181n 1 6181.5n 0
+ 6182n 1 6182.5n 0 6183n 1 6183.5n 0 8103n 1 8103.5n 0 8104n 1 8104.5n 0 8105n 1 8105.5n 0 8106n 1 8106.5n 0
+ 8107n 1 8107.5n 0 8108n 1 8108.5n 0 8109n 1 8109.5n 0 8110n 1 8110.5n 0 8111n 1 8111.5n 0 8112n 1 8112.5n 0
+ 8113n 1 8113.5n 0 8114n 1 8114.5n 0 8115n 1 8115.5n 0 8116n 1 8116.5n 0 8117n 1 8117.5n 0 8118n 1 8118.5n 0
+ 8119n 1 8119.5n 0 8120n 1 8120.5n 0 8121n 1 8121.5n 0 8122n 1 8122.5n 0 8123n 1 8123.5n 0 8124n 1 8124.5n 0
+ 8125n 1 8125.5n 0 8126n 1 8126.5n 0 8127n 1 8127.5n 0 8128n 1 8128.5n 0 8129n 1 8129.5n 0 8130n 1 8130.5n 0
+ 8131n 1 8131.5n 0 8132n 1 8132.5n 0 8133n 1 8133.5n 0 8134n 1 8134.5n 0 8135n 1 8135.5n 0 8136n 1 8136.5n 0
+ 8137n 1 8137.5n 0 8138n 1 8138.5n 0 8139n 1 8139.5n 0 8140n 1 8140.5n 0 8141n 1 8141.5n 0 8142n 1 8142.5n 0
+ 8143n 1 8143.5n 0 8144n 1 8144.5n 0 8145n 1 8145.5n 0 8146n 1 8146.5n 0 8147n 1 8147.5n 0 8148n 1 8148.5n 0
+ 8149n 1 8149.5n 0 8150n 1 8150.5n 0 8151n 1 8151.5n 0 8152n 1 8152.5n 0 8153n 1 8153.5n 0 8154n 1 8154.5n 0
+ 8155n 1 8155.5n 0 8156n 1 8156.5n 0 8157n 1 8157.5n 0 8158n 1 8158.5n 0 8159n 1 8159.5n 0 8160n 1 8160.5n 0
+ 8161n 1 8161.5n 0 8162n 1 8162.5n 0 8163n 1 8163.5n 0 8164n 1 8164.5n 0 8165n 1 8165.5n 0 8166n 1 8166.5n 0
+ 8167n 1 8167.5n 0 8168n 1 8168.5n 0 8169n 1 8169.5n 0 8170n 1 8170.5n 0 8171n 1 8171.5n 0 8172n 1 8172.5n 0
+ 8173n 1 8173.5n 0 8174n 1 8174.5n 0 8175n 1 8175.5n 0 8176n 1 8176.5n 0 8177n 1 8177.5n 0 8178n 1 8178.5n 0
+ 8179n 1 8179.5n 0 8180n 1 8180.5n 0 8181n 1 8181.5n 0 8182n 1 8182.5n 0 8183n 1 8183.5n 0 8184n 1 8184.5n 0
+ 8185n 1)
rtick tick 0 1meg

* ------------------------------------------------------------------
* settle_long.inc  phase clocks, 103 cycles
* ------------------------------------------------------------------
* typed out by benches/clocks.py; edit that script, not this file
* amplify phases of 500 ns from 20299.5, 20901 ns; the last cycle ends at 21403 ns
vp1 p1 0 pwl(0n {vdd} 0.2n {vdd} 97.8n {vdd} 98n 0 200n 0 200.2n {vdd} 297.8n {vdd} 298n 0 400n 0 400.2n {vdd} 497.8n {vdd} 498n 0 600n 0 600.2n {vdd} 697.8n {vdd} 698n 0 800n 0 800.2n {vdd} 897.8n {vdd} 898n 0 1000n 0 1000.2n {vdd} 1097.8n {vdd} 1098n 0 1200n 0 1200.2n {vdd} 1297.8n {vdd} 1298n 0 1400n 0 1400.2n {vdd} 1497.8n {vdd} 1498n 0 1600n 0 1600.2n {vdd} 1697.8n {vdd} 1698n 0 1800n 0 1800.2n {vdd} 1897.8n {vdd} 1898n 0 2000n 0 2000.2n {vdd} 2097.8n {vdd} 2098n 0 2200n 0 2200.2n {vdd} 2297.8n {vdd} 2298n 0 2400n 0 2400.2n {vdd} 2497.8n {vdd} 2498n 0 2600n 0 2600.2n {vdd} 2697.8n {vdd} 2698n 0 2800n 0 2800.2n {vdd} 2897.8n {vdd} 2898n 0 3000n 0 3000.2n {vdd} 3097.8n {vdd} 3098n 0 3200n 0 3200.2n {vdd} 3297.8n {vdd} 3298n 0 3400n 0 3400.2n {vdd} 3497.8n {vdd} 3498n 0 3600n 0 3600.2n {vdd} 3697.8n {vdd} 3698n 0 3800n 0 3800.2n {vdd} 3897.8n {vdd} 3898n 0 4000n 0 4000.2n {vdd} 4097.8n {vdd} 4098n 0 4200n 0 4200.2n {vdd} 4297.8n {vdd} 4298n 0 4400n 0 4400.2n {vdd} 4497.8n {vdd} 4498n 0 4600n 0 4600.2n {vdd} 4697.8n {vdd} 4698n 0 4800n 0 4800.2n {vdd} 4897.8n {vdd} 4898n 0 5000n 0 5000.2n {vdd} 5097.8n {vdd} 5098n 0 5200n 0 5200.2n {vdd} 5297.8n {vdd} 5298n 0 5400n 0 5400.2n {vdd} 5497.8n {vdd} 5498n 0 5600n 0 5600.2n {vdd} 5697.8n {vdd} 5698n 0 5800n 0 5800.2n {vdd} 5897.8n {vdd} 5898n 0 6000n 0 6000.2n {vdd} 6097.8n {vdd} 6098n 0 6200n 0 6200.2n {vdd} 6297.8n {vdd} 6298n 0 6400n 0 6400.2n {vdd} 6497.8n {vdd} 6498n 0 6600n 0 6600.2n {vdd} 6697.8n {vdd} 6698n 0 6800n 0 6800.2n {vdd} 6897.8n {vdd} 6898n 0 7000n 0 7000.2n {vdd} 7097.8n {vdd} 7098n 0 7200n 0 7200.2n {vdd} 7297.8n {vdd} 7298n 0 7400n 0 7400.2n {vdd} 7497.8n {vdd} 7498n 0 7600n 0 7600.2n {vdd} 7697.8n {vdd} 7698n 0 7800n 0 7800.2n {vdd} 7897.8n {vdd} 7898n 0 8000n 0 8000.2n {vdd} 8097.8n {vdd} 8098n 0 8200n 0 8200.2n {vdd} 8297.8n {vdd} 8298n 0 8400n 0 8400.2n {vdd} 8497.8n {vdd} 8498n 0 8600n 0 8600.2n {vdd} 8697.8n {vdd} 8698n 0 8800n 0 8800.2n {vdd} 8897.8n {vdd} 8898n 0 9000n 0 9000.2n {vdd} 9097.8n {vdd} 9098n 0 9200n 0 9200.2n {vdd} 9297.8n {vdd} 9298n 0 9400n 0 9400.2n {vdd} 9497.8n {vdd} 9498n 0 9600n 0 9600.2n {vdd} 9697.8n {vdd} 9698n 0 9800n 0 9800.2n {vdd} 9897.8n {vdd} 9898n 0 10000n 0 10000.2n {vdd} 10097.8n {vdd} 10098n 0 10200n 0 10200.2n {vdd} 10297.8n {vdd} 10298n 0 10400n 0 10400.2n {vdd} 10497.8n {vdd} 10498n 0 10600n 0 10600.2n {vdd} 10697.8n {vdd} 10698n 0 10800n 0 10800.2n {vdd} 10897.8n {vdd} 10898n 0 11000n 0 11000.2n {vdd} 11097.8n {vdd} 11098n 0 11200n 0 11200.2n {vdd} 11297.8n {vdd} 11298n 0 11400n 0 11400.2n {vdd} 11497.8n {vdd} 11498n 0 11600n 0 11600.2n {vdd} 11697.8n {vdd} 11698n 0 11800n 0 11800.2n {vdd} 11897.8n {vdd} 11898n 0 12000n 0 12000.2n {vdd} 12097.8n {vdd} 12098n 0 12200n 0 12200.2n {vdd} 12297.8n {vdd} 12298n 0 12400n 0 12400.2n {vdd} 12497.8n {vdd} 12498n 0 12600n 0 12600.2n {vdd} 12697.8n {vdd} 12698n 0 12800n 0 12800.2n {vdd} 12897.8n {vdd} 12898n 0 13000n 0 13000.2n {vdd} 13097.8n {vdd} 13098n 0 13200n 0 13200.2n {vdd} 13297.8n {vdd} 13298n 0 13400n 0 13400.2n {vdd} 13497.8n {vdd} 13498n 0 13600n 0 13600.2n {vdd} 13697.8n {vdd} 13698n 0 13800n 0 13800.2n {vdd} 13897.8n {vdd} 13898n 0 14000n 0 14000.2n {vdd} 14097.8n {vdd} 14098n 0 14200n 0 14200.2n {vdd} 14297.8n {vdd} 14298n 0 14400n 0 14400.2n {vdd} 14497.8n {vdd} 14498n 0 14600n 0 14600.2n {vdd} 14697.8n {vdd} 14698n 0 14800n 0 14800.2n {vdd} 14897.8n {vdd} 14898n 0 15000n 0 15000.2n {vdd} 15097.8n {vdd} 15098n 0 15200n 0 15200.2n {vdd} 15297.8n {vdd} 15298n 0 15400n 0 15400.2n {vdd} 15497.8n {vdd} 15498n 0 15600n 0 15600.2n {vdd} 15697.8n {vdd} 15698n 0 15800n 0 15800.2n {vdd} 15897.8n {vdd} 15898n 0 16000n 0 16000.2n {vdd} 16097.8n {vdd} 16098n 0 16200n 0 16200.2n {vdd} 16297.8n {vdd} 16298n 0 16400n 0 16400.2n {vdd} 16497.8n {vdd} 16498n 0 16600n 0 16600.2n {vdd} 16697.8n {vdd} 16698n 0 16800n 0 16800.2n {vdd} 16897.8n {vdd} 16898n 0 17000n 0 17000.2n {vdd} 17097.8n {vdd} 17098n 0 17200n 0 17200.2n {vdd} 17297.8n {vdd} 17298n 0 17400n 0 17400.2n {vdd} 17497.8n {vdd} 17498n 0 17600n 0 17600.2n {vdd} 17697.8n {vdd} 17698n 0 17800n 0 17800.2n {vdd} 17897.8n {vdd} 17898n 0 18000n 0 18000.2n {vdd} 18097.8n {vdd} 18098n 0 18200n 0 18200.2n {vdd} 18297.8n {vdd} 18298n 0 18400n 0 18400.2n {vdd} 18497.8n {vdd} 18498n 0 18600n 0 18600.2n {vdd} 18697.8n {vdd} 18698n 0 18800n 0 18800.2n {vdd} 18897.8n {vdd} 18898n 0 19000n 0 19000.2n {vdd} 19097.8n {vdd} 19098n 0 19200n 0 19200.2n {vdd} 19297.8n {vdd} 19298n 0 19400n 0 19400.2n {vdd} 19497.8n {vdd} 19498n 0 19600n 0 19600.2n {vdd} 19697.8n {vdd} 19698n 0 19800n 0 19800.2n {vdd} 19897.8n {vdd} 19898n 0 20000n 0 20000.2n {vdd} 20097.8n {vdd} 20098n 0 20200n 0 20200.2n {vdd} 20297.8n {vdd} 20298n 0 20801.5n 0 20801.7n {vdd} 20899.3n {vdd} 20899.5n 0)
vp1d p1d 0 pwl(0n {vdd} 0.2n {vdd} 98.6n {vdd} 98.8n 0 200n 0 200.2n {vdd} 298.6n {vdd} 298.8n 0 400n 0 400.2n {vdd} 498.6n {vdd} 498.8n 0 600n 0 600.2n {vdd} 698.6n {vdd} 698.8n 0 800n 0 800.2n {vdd} 898.6n {vdd} 898.8n 0 1000n 0 1000.2n {vdd} 1098.6n {vdd} 1098.8n 0 1200n 0 1200.2n {vdd} 1298.6n {vdd} 1298.8n 0 1400n 0 1400.2n {vdd} 1498.6n {vdd} 1498.8n 0 1600n 0 1600.2n {vdd} 1698.6n {vdd} 1698.8n 0 1800n 0 1800.2n {vdd} 1898.6n {vdd} 1898.8n 0 2000n 0 2000.2n {vdd} 2098.6n {vdd} 2098.8n 0 2200n 0 2200.2n {vdd} 2298.6n {vdd} 2298.8n 0 2400n 0 2400.2n {vdd} 2498.6n {vdd} 2498.8n 0 2600n 0 2600.2n {vdd} 2698.6n {vdd} 2698.8n 0 2800n 0 2800.2n {vdd} 2898.6n {vdd} 2898.8n 0 3000n 0 3000.2n {vdd} 3098.6n {vdd} 3098.8n 0 3200n 0 3200.2n {vdd} 3298.6n {vdd} 3298.8n 0 3400n 0 3400.2n {vdd} 3498.6n {vdd} 3498.8n 0 3600n 0 3600.2n {vdd} 3698.6n {vdd} 3698.8n 0 3800n 0 3800.2n {vdd} 3898.6n {vdd} 3898.8n 0 4000n 0 4000.2n {vdd} 4098.6n {vdd} 4098.8n 0 4200n 0 4200.2n {vdd} 4298.6n {vdd} 4298.8n 0 4400n 0 4400.2n {vdd} 4498.6n {vdd} 4498.8n 0 4600n 0 4600.2n {vdd} 4698.6n {vdd} 4698.8n 0 4800n 0 4800.2n {vdd} 4898.6n {vdd} 4898.8n 0 5000n 0 5000.2n {vdd} 5098.6n {vdd} 5098.8n 0 5200n 0 5200.2n {vdd} 5298.6n {vdd} 5298.8n 0 5400n 0 5400.2n {vdd} 5498.6n {vdd} 5498.8n 0 5600n 0 5600.2n {vdd} 5698.6n {vdd} 5698.8n 0 5800n 0 5800.2n {vdd} 5898.6n {vdd} 5898.8n 0 6000n 0 6000.2n {vdd} 6098.6n {vdd} 6098.8n 0 6200n 0 6200.2n {vdd} 6298.6n {vdd} 6298.8n 0 6400n 0 6400.2n {vdd} 6498.6n {vdd} 6498.8n 0 6600n 0 6600.2n {vdd} 6698.6n {vdd} 6698.8n 0 6800n 0 6800.2n {vdd} 6898.6n {vdd} 6898.8n 0 7000n 0 7000.2n {vdd} 7098.6n {vdd} 7098.8n 0 7200n 0 7200.2n {vdd} 7298.6n {vdd} 7298.8n 0 7400n 0 7400.2n {vdd} 7498.6n {vdd} 7498.8n 0 7600n 0 7600.2n {vdd} 7698.6n {vdd} 7698.8n 0 7800n 0 7800.2n {vdd} 7898.6n {vdd} 7898.8n 0 8000n 0 8000.2n {vdd} 8098.6n {vdd} 8098.8n 0 8200n 0 8200.2n {vdd} 8298.6n {vdd} 8298.8n 0 8400n 0 8400.2n {vdd} 8498.6n {vdd} 8498.8n 0 8600n 0 8600.2n {vdd} 8698.6n {vdd} 8698.8n 0 8800n 0 8800.2n {vdd} 8898.6n {vdd} 8898.8n 0 9000n 0 9000.2n {vdd} 9098.6n {vdd} 9098.8n 0 9200n 0 9200.2n {vdd} 9298.6n {vdd} 9298.8n 0 9400n 0 9400.2n {vdd} 9498.6n {vdd} 9498.8n 0 9600n 0 9600.2n {vdd} 9698.6n {vdd} 9698.8n 0 9800n 0 9800.2n {vdd} 9898.6n {vdd} 9898.8n 0 10000n 0 10000.2n {vdd} 10098.6n {vdd} 10098.8n 0 10200n 0 10200.2n {vdd} 10298.6n {vdd} 10298.8n 0 10400n 0 10400.2n {vdd} 10498.6n {vdd} 10498.8n 0 10600n 0 10600.2n {vdd} 10698.6n {vdd} 10698.8n 0 10800n 0 10800.2n {vdd} 10898.6n {vdd} 10898.8n 0 11000n 0 11000.2n {vdd} 11098.6n {vdd} 11098.8n 0 11200n 0 11200.2n {vdd} 11298.6n {vdd} 11298.8n 0 11400n 0 11400.2n {vdd} 11498.6n {vdd} 11498.8n 0 11600n 0 11600.2n {vdd} 11698.6n {vdd} 11698.8n 0 11800n 0 11800.2n {vdd} 11898.6n {vdd} 11898.8n 0 12000n 0 12000.2n {vdd} 12098.6n {vdd} 12098.8n 0 12200n 0 12200.2n {vdd} 12298.6n {vdd} 12298.8n 0 12400n 0 12400.2n {vdd} 12498.6n {vdd} 12498.8n 0 12600n 0 12600.2n {vdd} 12698.6n {vdd} 12698.8n 0 12800n 0 12800.2n {vdd} 12898.6n {vdd} 12898.8n 0 13000n 0 13000.2n {vdd} 13098.6n {vdd} 13098.8n 0 13200n 0 13200.2n {vdd} 13298.6n {vdd} 13298.8n 0 13400n 0 13400.2n {vdd} 13498.6n {vdd} 13498.8n 0 13600n 0 13600.2n {vdd} 13698.6n {vdd} 13698.8n 0 13800n 0 13800.2n {vdd} 13898.6n {vdd} 13898.8n 0 14000n 0 14000.2n {vdd} 14098.6n {vdd} 14098.8n 0 14200n 0 14200.2n {vdd} 14298.6n {vdd} 14298.8n 0 14400n 0 14400.2n {vdd} 14498.6n {vdd} 14498.8n 0 14600n 0 14600.2n {vdd} 14698.6n {vdd} 14698.8n 0 14800n 0 14800.2n {vdd} 14898.6n {vdd} 14898.8n 0 15000n 0 15000.2n {vdd} 15098.6n {vdd} 15098.8n 0 15200n 0 15200.2n {vdd} 15298.6n {vdd} 15298.8n 0 15400n 0 15400.2n {vdd} 15498.6n {vdd} 15498.8n 0 15600n 0 15600.2n {vdd} 15698.6n {vdd} 15698.8n 0 15800n 0 15800.2n {vdd} 15898.6n {vdd} 15898.8n 0 16000n 0 16000.2n {vdd} 16098.6n {vdd} 16098.8n 0 16200n 0 16200.2n {vdd} 16298.6n {vdd} 16298.8n 0 16400n 0 16400.2n {vdd} 16498.6n {vdd} 16498.8n 0 16600n 0 16600.2n {vdd} 16698.6n {vdd} 16698.8n 0 16800n 0 16800.2n {vdd} 16898.6n {vdd} 16898.8n 0 17000n 0 17000.2n {vdd} 17098.6n {vdd} 17098.8n 0 17200n 0 17200.2n {vdd} 17298.6n {vdd} 17298.8n 0 17400n 0 17400.2n {vdd} 17498.6n {vdd} 17498.8n 0 17600n 0 17600.2n {vdd} 17698.6n {vdd} 17698.8n 0 17800n 0 17800.2n {vdd} 17898.6n {vdd} 17898.8n 0 18000n 0 18000.2n {vdd} 18098.6n {vdd} 18098.8n 0 18200n 0 18200.2n {vdd} 18298.6n {vdd} 18298.8n 0 18400n 0 18400.2n {vdd} 18498.6n {vdd} 18498.8n 0 18600n 0 18600.2n {vdd} 18698.6n {vdd} 18698.8n 0 18800n 0 18800.2n {vdd} 18898.6n {vdd} 18898.8n 0 19000n 0 19000.2n {vdd} 19098.6n {vdd} 19098.8n 0 19200n 0 19200.2n {vdd} 19298.6n {vdd} 19298.8n 0 19400n 0 19400.2n {vdd} 19498.6n {vdd} 19498.8n 0 19600n 0 19600.2n {vdd} 19698.6n {vdd} 19698.8n 0 19800n 0 19800.2n {vdd} 19898.6n {vdd} 19898.8n 0 20000n 0 20000.2n {vdd} 20098.6n {vdd} 20098.8n 0 20200n 0 20200.2n {vdd} 20298.6n {vdd} 20298.8n 0 20801.5n 0 20801.7n {vdd} 20900.1n {vdd} 20900.3n 0)
vp2 p2 0 pwl(0n 0 99.4n 0 99.6n {vdd} 198n {vdd} 198.2n 0 299.4n 0 299.6n {vdd} 398n {vdd} 398.2n 0 499.4n 0 499.6n {vdd} 598n {vdd} 598.2n 0 699.4n 0 699.6n {vdd} 798n {vdd} 798.2n 0 899.4n 0 899.6n {vdd} 998n {vdd} 998.2n 0 1099.4n 0 1099.6n {vdd} 1198n {vdd} 1198.2n 0 1299.4n 0 1299.6n {vdd} 1398n {vdd} 1398.2n 0 1499.4n 0 1499.6n {vdd} 1598n {vdd} 1598.2n 0 1699.4n 0 1699.6n {vdd} 1798n {vdd} 1798.2n 0 1899.4n 0 1899.6n {vdd} 1998n {vdd} 1998.2n 0 2099.4n 0 2099.6n {vdd} 2198n {vdd} 2198.2n 0 2299.4n 0 2299.6n {vdd} 2398n {vdd} 2398.2n 0 2499.4n 0 2499.6n {vdd} 2598n {vdd} 2598.2n 0 2699.4n 0 2699.6n {vdd} 2798n {vdd} 2798.2n 0 2899.4n 0 2899.6n {vdd} 2998n {vdd} 2998.2n 0 3099.4n 0 3099.6n {vdd} 3198n {vdd} 3198.2n 0 3299.4n 0 3299.6n {vdd} 3398n {vdd} 3398.2n 0 3499.4n 0 3499.6n {vdd} 3598n {vdd} 3598.2n 0 3699.4n 0 3699.6n {vdd} 3798n {vdd} 3798.2n 0 3899.4n 0 3899.6n {vdd} 3998n {vdd} 3998.2n 0 4099.4n 0 4099.6n {vdd} 4198n {vdd} 4198.2n 0 4299.4n 0 4299.6n {vdd} 4398n {vdd} 4398.2n 0 4499.4n 0 4499.6n {vdd} 4598n {vdd} 4598.2n 0 4699.4n 0 4699.6n {vdd} 4798n {vdd} 4798.2n 0 4899.4n 0 4899.6n {vdd} 4998n {vdd} 4998.2n 0 5099.4n 0 5099.6n {vdd} 5198n {vdd} 5198.2n 0 5299.4n 0 5299.6n {vdd} 5398n {vdd} 5398.2n 0 5499.4n 0 5499.6n {vdd} 5598n {vdd} 5598.2n 0 5699.4n 0 5699.6n {vdd} 5798n {vdd} 5798.2n 0 5899.4n 0 5899.6n {vdd} 5998n {vdd} 5998.2n 0 6099.4n 0 6099.6n {vdd} 6198n {vdd} 6198.2n 0 6299.4n 0 6299.6n {vdd} 6398n {vdd} 6398.2n 0 6499.4n 0 6499.6n {vdd} 6598n {vdd} 6598.2n 0 6699.4n 0 6699.6n {vdd} 6798n {vdd} 6798.2n 0 6899.4n 0 6899.6n {vdd} 6998n {vdd} 6998.2n 0 7099.4n 0 7099.6n {vdd} 7198n {vdd} 7198.2n 0 7299.4n 0 7299.6n {vdd} 7398n {vdd} 7398.2n 0 7499.4n 0 7499.6n {vdd} 7598n {vdd} 7598.2n 0 7699.4n 0 7699.6n {vdd} 7798n {vdd} 7798.2n 0 7899.4n 0 7899.6n {vdd} 7998n {vdd} 7998.2n 0 8099.4n 0 8099.6n {vdd} 8198n {vdd} 8198.2n 0 8299.4n 0 8299.6n {vdd} 8398n {vdd} 8398.2n 0 8499.4n 0 8499.6n {vdd} 8598n {vdd} 8598.2n 0 8699.4n 0 8699.6n {vdd} 8798n {vdd} 8798.2n 0 8899.4n 0 8899.6n {vdd} 8998n {vdd} 8998.2n 0 9099.4n 0 9099.6n {vdd} 9198n {vdd} 9198.2n 0 9299.4n 0 9299.6n {vdd} 9398n {vdd} 9398.2n 0 9499.4n 0 9499.6n {vdd} 9598n {vdd} 9598.2n 0 9699.4n 0 9699.6n {vdd} 9798n {vdd} 9798.2n 0 9899.4n 0 9899.6n {vdd} 9998n {vdd} 9998.2n 0 10099.4n 0 10099.6n {vdd} 10198n {vdd} 10198.2n 0 10299.4n 0 10299.6n {vdd} 10398n {vdd} 10398.2n 0 10499.4n 0 10499.6n {vdd} 10598n {vdd} 10598.2n 0 10699.4n 0 10699.6n {vdd} 10798n {vdd} 10798.2n 0 10899.4n 0 10899.6n {vdd} 10998n {vdd} 10998.2n 0 11099.4n 0 11099.6n {vdd} 11198n {vdd} 11198.2n 0 11299.4n 0 11299.6n {vdd} 11398n {vdd} 11398.2n 0 11499.4n 0 11499.6n {vdd} 11598n {vdd} 11598.2n 0 11699.4n 0 11699.6n {vdd} 11798n {vdd} 11798.2n 0 11899.4n 0 11899.6n {vdd} 11998n {vdd} 11998.2n 0 12099.4n 0 12099.6n {vdd} 12198n {vdd} 12198.2n 0 12299.4n 0 12299.6n {vdd} 12398n {vdd} 12398.2n 0 12499.4n 0 12499.6n {vdd} 12598n {vdd} 12598.2n 0 12699.4n 0 12699.6n {vdd} 12798n {vdd} 12798.2n 0 12899.4n 0 12899.6n {vdd} 12998n {vdd} 12998.2n 0 13099.4n 0 13099.6n {vdd} 13198n {vdd} 13198.2n 0 13299.4n 0 13299.6n {vdd} 13398n {vdd} 13398.2n 0 13499.4n 0 13499.6n {vdd} 13598n {vdd} 13598.2n 0 13699.4n 0 13699.6n {vdd} 13798n {vdd} 13798.2n 0 13899.4n 0 13899.6n {vdd} 13998n {vdd} 13998.2n 0 14099.4n 0 14099.6n {vdd} 14198n {vdd} 14198.2n 0 14299.4n 0 14299.6n {vdd} 14398n {vdd} 14398.2n 0 14499.4n 0 14499.6n {vdd} 14598n {vdd} 14598.2n 0 14699.4n 0 14699.6n {vdd} 14798n {vdd} 14798.2n 0 14899.4n 0 14899.6n {vdd} 14998n {vdd} 14998.2n 0 15099.4n 0 15099.6n {vdd} 15198n {vdd} 15198.2n 0 15299.4n 0 15299.6n {vdd} 15398n {vdd} 15398.2n 0 15499.4n 0 15499.6n {vdd} 15598n {vdd} 15598.2n 0 15699.4n 0 15699.6n {vdd} 15798n {vdd} 15798.2n 0 15899.4n 0 15899.6n {vdd} 15998n {vdd} 15998.2n 0 16099.4n 0 16099.6n {vdd} 16198n {vdd} 16198.2n 0 16299.4n 0 16299.6n {vdd} 16398n {vdd} 16398.2n 0 16499.4n 0 16499.6n {vdd} 16598n {vdd} 16598.2n 0 16699.4n 0 16699.6n {vdd} 16798n {vdd} 16798.2n 0 16899.4n 0 16899.6n {vdd} 16998n {vdd} 16998.2n 0 17099.4n 0 17099.6n {vdd} 17198n {vdd} 17198.2n 0 17299.4n 0 17299.6n {vdd} 17398n {vdd} 17398.2n 0 17499.4n 0 17499.6n {vdd} 17598n {vdd} 17598.2n 0 17699.4n 0 17699.6n {vdd} 17798n {vdd} 17798.2n 0 17899.4n 0 17899.6n {vdd} 17998n {vdd} 17998.2n 0 18099.4n 0 18099.6n {vdd} 18198n {vdd} 18198.2n 0 18299.4n 0 18299.6n {vdd} 18398n {vdd} 18398.2n 0 18499.4n 0 18499.6n {vdd} 18598n {vdd} 18598.2n 0 18699.4n 0 18699.6n {vdd} 18798n {vdd} 18798.2n 0 18899.4n 0 18899.6n {vdd} 18998n {vdd} 18998.2n 0 19099.4n 0 19099.6n {vdd} 19198n {vdd} 19198.2n 0 19299.4n 0 19299.6n {vdd} 19398n {vdd} 19398.2n 0 19499.4n 0 19499.6n {vdd} 19598n {vdd} 19598.2n 0 19699.4n 0 19699.6n {vdd} 19798n {vdd} 19798.2n 0 19899.4n 0 19899.6n {vdd} 19998n {vdd} 19998.2n 0 20099.4n 0 20099.6n {vdd} 20198n {vdd} 20198.2n 0 20299.4n 0 20299.6n {vdd} 20799.5n {vdd} 20799.7n 0 20900.9n 0 20901.1n {vdd} 21401n {vdd} 21401.2n 0)
vp2d p2d 0 pwl(0n 0 99.4n 0 99.6n {vdd} 198.6n {vdd} 198.8n 0 299.4n 0 299.6n {vdd} 398.6n {vdd} 398.8n 0 499.4n 0 499.6n {vdd} 598.6n {vdd} 598.8n 0 699.4n 0 699.6n {vdd} 798.6n {vdd} 798.8n 0 899.4n 0 899.6n {vdd} 998.6n {vdd} 998.8n 0 1099.4n 0 1099.6n {vdd} 1198.6n {vdd} 1198.8n 0 1299.4n 0 1299.6n {vdd} 1398.6n {vdd} 1398.8n 0 1499.4n 0 1499.6n {vdd} 1598.6n {vdd} 1598.8n 0 1699.4n 0 1699.6n {vdd} 1798.6n {vdd} 1798.8n 0 1899.4n 0 1899.6n {vdd} 1998.6n {vdd} 1998.8n 0 2099.4n 0 2099.6n {vdd} 2198.6n {vdd} 2198.8n 0 2299.4n 0 2299.6n {vdd} 2398.6n {vdd} 2398.8n 0 2499.4n 0 2499.6n {vdd} 2598.6n {vdd} 2598.8n 0 2699.4n 0 2699.6n {vdd} 2798.6n {vdd} 2798.8n 0 2899.4n 0 2899.6n {vdd} 2998.6n {vdd} 2998.8n 0 3099.4n 0 3099.6n {vdd} 3198.6n {vdd} 3198.8n 0 3299.4n 0 3299.6n {vdd} 3398.6n {vdd} 3398.8n 0 3499.4n 0 3499.6n {vdd} 3598.6n {vdd} 3598.8n 0 3699.4n 0 3699.6n {vdd} 3798.6n {vdd} 3798.8n 0 3899.4n 0 3899.6n {vdd} 3998.6n {vdd} 3998.8n 0 4099.4n 0 4099.6n {vdd} 4198.6n {vdd} 4198.8n 0 4299.4n 0 4299.6n {vdd} 4398.6n {vdd} 4398.8n 0 4499.4n 0 4499.6n {vdd} 4598.6n {vdd} 4598.8n 0 4699.4n 0 4699.6n {vdd} 4798.6n {vdd} 4798.8n 0 4899.4n 0 4899.6n {vdd} 4998.6n {vdd} 4998.8n 0 5099.4n 0 5099.6n {vdd} 5198.6n {vdd} 5198.8n 0 5299.4n 0 5299.6n {vdd} 5398.6n {vdd} 5398.8n 0 5499.4n 0 5499.6n {vdd} 5598.6n {vdd} 5598.8n 0 5699.4n 0 5699.6n {vdd} 5798.6n {vdd} 5798.8n 0 5899.4n 0 5899.6n {vdd} 5998.6n {vdd} 5998.8n 0 6099.4n 0 6099.6n {vdd} 6198.6n {vdd} 6198.8n 0 6299.4n 0 6299.6n {vdd} 6398.6n {vdd} 6398.8n 0 6499.4n 0 6499.6n {vdd} 6598.6n {vdd} 6598.8n 0 6699.4n 0 6699.6n {vdd} 6798.6n {vdd} 6798.8n 0 6899.4n 0 6899.6n {vdd} 6998.6n {vdd} 6998.8n 0 7099.4n 0 7099.6n {vdd} 7198.6n {vdd} 7198.8n 0 7299.4n 0 7299.6n {vdd} 7398.6n {vdd} 7398.8n 0 7499.4n 0 7499.6n {vdd} 7598.6n {vdd} 7598.8n 0 7699.4n 0 7699.6n {vdd} 7798.6n {vdd} 7798.8n 0 7899.4n 0 7899.6n {vdd} 7998.6n {vdd} 7998.8n 0 8099.4n 0 8099.6n {vdd} 8198.6n {vdd} 8198.8n 0 8299.4n 0 8299.6n {vdd} 8398.6n {vdd} 8398.8n 0 8499.4n 0 8499.6n {vdd} 8598.6n {vdd} 8598.8n 0 8699.4n 0 8699.6n {vdd} 8798.6n {vdd} 8798.8n 0 8899.4n 0 8899.6n {vdd} 8998.6n {vdd} 8998.8n 0 9099.4n 0 9099.6n {vdd} 9198.6n {vdd} 9198.8n 0 9299.4n 0 9299.6n {vdd} 9398.6n {vdd} 9398.8n 0 9499.4n 0 9499.6n {vdd} 9598.6n {vdd} 9598.8n 0 9699.4n 0 9699.6n {vdd} 9798.6n {vdd} 9798.8n 0 9899.4n 0 9899.6n {vdd} 9998.6n {vdd} 9998.8n 0 10099.4n 0 10099.6n {vdd} 10198.6n {vdd} 10198.8n 0 10299.4n 0 10299.6n {vdd} 10398.6n {vdd} 10398.8n 0 10499.4n 0 10499.6n {vdd} 10598.6n {vdd} 10598.8n 0 10699.4n 0 10699.6n {vdd} 10798.6n {vdd} 10798.8n 0 10899.4n 0 10899.6n {vdd} 10998.6n {vdd} 10998.8n 0 11099.4n 0 11099.6n {vdd} 11198.6n {vdd} 11198.8n 0 11299.4n 0 11299.6n {vdd} 11398.6n {vdd} 11398.8n 0 11499.4n 0 11499.6n {vdd} 11598.6n {vdd} 11598.8n 0 11699.4n 0 11699.6n {vdd} 11798.6n {vdd} 11798.8n 0 11899.4n 0 11899.6n {vdd} 11998.6n {vdd} 11998.8n 0 12099.4n 0 12099.6n {vdd} 12198.6n {vdd} 12198.8n 0 12299.4n 0 12299.6n {vdd} 12398.6n {vdd} 12398.8n 0 12499.4n 0 12499.6n {vdd} 12598.6n {vdd} 12598.8n 0 12699.4n 0 12699.6n {vdd} 12798.6n {vdd} 12798.8n 0 12899.4n 0 12899.6n {vdd} 12998.6n {vdd} 12998.8n 0 13099.4n 0 13099.6n {vdd} 13198.6n {vdd} 13198.8n 0 13299.4n 0 13299.6n {vdd} 13398.6n {vdd} 13398.8n 0 13499.4n 0 13499.6n {vdd} 13598.6n {vdd} 13598.8n 0 13699.4n 0 13699.6n {vdd} 13798.6n {vdd} 13798.8n 0 13899.4n 0 13899.6n {vdd} 13998.6n {vdd} 13998.8n 0 14099.4n 0 14099.6n {vdd} 14198.6n {vdd} 14198.8n 0 14299.4n 0 14299.6n {vdd} 14398.6n {vdd} 14398.8n 0 14499.4n 0 14499.6n {vdd} 14598.6n {vdd} 14598.8n 0 14699.4n 0 14699.6n {vdd} 14798.6n {vdd} 14798.8n 0 14899.4n 0 14899.6n {vdd} 14998.6n {vdd} 14998.8n 0 15099.4n 0 15099.6n {vdd} 15198.6n {vdd} 15198.8n 0 15299.4n 0 15299.6n {vdd} 15398.6n {vdd} 15398.8n 0 15499.4n 0 15499.6n {vdd} 15598.6n {vdd} 15598.8n 0 15699.4n 0 15699.6n {vdd} 15798.6n {vdd} 15798.8n 0 15899.4n 0 15899.6n {vdd} 15998.6n {vdd} 15998.8n 0 16099.4n 0 16099.6n {vdd} 16198.6n {vdd} 16198.8n 0 16299.4n 0 16299.6n {vdd} 16398.6n {vdd} 16398.8n 0 16499.4n 0 16499.6n {vdd} 16598.6n {vdd} 16598.8n 0 16699.4n 0 16699.6n {vdd} 16798.6n {vdd} 16798.8n 0 16899.4n 0 16899.6n {vdd} 16998.6n {vdd} 16998.8n 0 17099.4n 0 17099.6n {vdd} 17198.6n {vdd} 17198.8n 0 17299.4n 0 17299.6n {vdd} 17398.6n {vdd} 17398.8n 0 17499.4n 0 17499.6n {vdd} 17598.6n {vdd} 17598.8n 0 17699.4n 0 17699.6n {vdd} 17798.6n {vdd} 17798.8n 0 17899.4n 0 17899.6n {vdd} 17998.6n {vdd} 17998.8n 0 18099.4n 0 18099.6n {vdd} 18198.6n {vdd} 18198.8n 0 18299.4n 0 18299.6n {vdd} 18398.6n {vdd} 18398.8n 0 18499.4n 0 18499.6n {vdd} 18598.6n {vdd} 18598.8n 0 18699.4n 0 18699.6n {vdd} 18798.6n {vdd} 18798.8n 0 18899.4n 0 18899.6n {vdd} 18998.6n {vdd} 18998.8n 0 19099.4n 0 19099.6n {vdd} 19198.6n {vdd} 19198.8n 0 19299.4n 0 19299.6n {vdd} 19398.6n {vdd} 19398.8n 0 19499.4n 0 19499.6n {vdd} 19598.6n {vdd} 19598.8n 0 19699.4n 0 19699.6n {vdd} 19798.6n {vdd} 19798.8n 0 19899.4n 0 19899.6n {vdd} 19998.6n {vdd} 19998.8n 0 20099.4n 0 20099.6n {vdd} 20198.6n {vdd} 20198.8n 0 20299.4n 0 20299.6n {vdd} 20800.1n {vdd} 20800.3n 0 20900.9n 0 20901.1n {vdd} 21401.6n {vdd} 21401.8n 0)
.param judged_cycle1 = 20200n
.param judged_cycle2 = 20801.5n
.csparam judged_amp1 = 20299.5n
.csparam judged_amp2 = 20901n
.csparam record_end = 21402n
vtick tick 0 pwl(0 0 20298.5n 0 20299n 1 20299.5n 0 20300n 1 20300.5n 0 20301n 1 20301.5n 0 20302n 1 20302.5n 0 20303n 1 20303.5n 0
+ 20304n 1 20304.5n 0 20305n 1 20305.5n 0 20306n 1 20306.5n 0 20307n 1 20307.5n 0 20308n 1 20308.5n 0 20309n 1 20309.5n 0
+ 20310n 1 20310.5n 0 20311n 1 20311.5n 0 20312n 1 20312.5n 0 20313n 1 20313.5n 0 20314n 1 20314.5n 0 20315n 1 20315.5n 0
+ 20316n 1 20316.5n 0 20317n 1 20317.5n 0 20318n 1 20318.5n 0 20319n 1 20319.5n 0 20320n 1 20320.5n 0 20321n 1 20321.5n 0
+ 20322n 1 20322.5n 0 20323n 1 20323.5n 0 20324n 1 20324.5n 0 20325n 1 20325.5n 0 20326n 1 20326.5n 0 20327n 1 20327.5n 0
+ 20328n 1 20328.5n 0 20329n 1 20329.5n 0 20330n 1 20330.5n 0 20331n 1 20331.5n 0 20332n 1 20332.5n 0 20333n 1 20333.5n 0
+ 20334n 1 20334.5n 0 20335n 1 20335.5n 0 20336n 1 20336.5n 0 20337n 1 20337.5n 0 20338n 1 20338.5n 0 20339n 1 20339.5n 0
+ 20340n 1 20340.5n 0 20341n 1 20341.5n 0 20342n 1 20342.5n 0 20343n 1 20343.5n 0 20344n 1 20344.5n 0 20345n 1 20345.5n 0
+ 20346n 1 20346.5n 0 20347n 1 20347.5n 0 20348n 1 20348.5n 0 20349n 1 20349.5n 0 20350n 1 20350.5n 0 20351n 1 20351.5n 0
+ 20352n 1 20352.5n 0 20353n 1 20353.5n 0 20354n 1 20354.5n 0 20355n 1 20355.5n 0 20356n 1 20356.5n 0 20357n 1 20357.5n 0
+ 20358n 1 20358.5n 0 20359n 1 20359.5n 0 20360n 1 20360.5n 0 20361n 1 20361.5n 0 20362n 1 20362.5n 0 20363n 1 20363.5n 0
+ 20364n 1 20364.5n 0 20365n 1 20365.5n 0 20366n 1 20366.5n 0 20367n 1 20367.5n 0 20368n 1 20368.5n 0 20369n 1 20369.5n 0
+ 20370n 1 20370.5n 0 20371n 1 20371.5n 0 20372n 1 20372.5n 0 20373n 1 20373.5n 0 20374n 1 20374.5n 0 20375n 1 20375.5n 0
+ 20376n 1 20376.5n 0 20377n 1 20377.5n 0 20378n 1 20378.5n 0 20379n 1 20379.5n 0 20380n 1 20380.5n 0 20900n 1 20900.5n 0
+ 20901n 1 20901.5n 0 20902n 1 20902.5n 0 20903n 1 20903.5n 0 20904n 1 20904.5n 0 20905n 1 20905.5n 0 20906n 1 20906.5n 0
+ 20907n 1 20907.5n 0 20908n 1 20908.5n 0 20909n 1 20909.5n 0 20910n 1 20910.5n 0 20911n 1 20911.5n 0 20912n 1 20912.5n 0
+ 20913n 1 20913.5n 0 20914n 1 20914.5n 0 20915n 1 20915.5n 0 20916n 1 20916.5n 0 20917n 1 20917.5n 0 20918n 1 20918.5n 0
+ 20919n 1 20919.5n 0 20920n 1 20920.5n 0 20921n 1 20921.5n 0 20922n 1 20922.5n 0 20923n 1 20923.5n 0 20924n 1 20924.5n 0
+ 20925n 1 20925.5n 0 20926n 1 20926.5n 0 20927n 1 20927.5n 0 20928n 1 20928.5n 0 20929n 1 20929.5n 0 20930n 1 20930.5n 0
+ 20931n 1 20931.5n 0 20932n 1 20932.5n 0 20933n 1 20933.5n 0 20934n 1 20934.5n 0 20935n 1 20935.5n 0 20936n 1 20936.5n 0
+ 20937n 1 20937.5n 0 20938n 1 20938.5n 0 20939n 1 20939.5n 0 20940n 1 20940.5n 0 20941n 1 20941.5n 0 20942n 1 20942.5n 0
+ 20943n 1 20943.5n 0 20944n 1 20944.5n 0 20945n 1 20945.5n 0 20946n 1 20946.5n 0 20947n 1 20947.5n 0 20948n 1 20948.5n 0
+ 20949n 1 20949.5n 0 20950n 1 20950.5n 0 20951n 1 20951.5n 0 20952n 1 20952.5n 0 20953n 1 20953.5n 0 20954n 1 20954.5n 0
+ 20955n 1 20955.5n 0 20956n 1 20956.5n 0 20957n 1 20957.5n 0 20958n 1 20958.5n 0 20959n 1 20959.5n 0 20960n 1 20960.5n 0
+ 20961n 1 20961.5n 0 20962n 1 20962.5n 0 20963n 1 20963.5n 0 20964n 1 20964.5n 0 20965n 1 20965.5n 0 20966n 1 20966.5n 0
+ 20967n 1 20967.5n 0 20968n 1 20968.5n 0 20969n 1 20969.5n 0 20970n 1 20970.5n 0 20971n 1 20971.5n 0 20972n 1 20972.5n 0
+ 20973n 1 20973.5n 0 20974n 1 20974.5n 0 20975n 1 20975.5n 0 20976n 1 20976.5n 0 20977n 1 20977.5n 0 20978n 1 20978.5n 0
+ 20979n 1 20979.5n 0 20980n 1 20980.5n 0 20981n 1 20981.5n 0 20982n 1)
rtick tick 0 1meg

* ------------------------------------------------------------------
* wake.inc  phase clocks, 82 cycles
* ------------------------------------------------------------------
* typed out by benches/clocks.py; edit that script, not this file
* amplify phases of 500 ns from 11899.5, 15701 ns; the last cycle ends at 17203 ns
vp1 p1 0 pwl(0n {vdd} 0.2n {vdd} 97.8n {vdd} 98n 0 200n 0 200.2n {vdd} 297.8n {vdd} 298n 0 400n 0 400.2n {vdd} 497.8n {vdd} 498n 0 600n 0 600.2n {vdd} 697.8n {vdd} 698n 0 800n 0 800.2n {vdd} 897.8n {vdd} 898n 0 1000n 0 1000.2n {vdd} 1097.8n {vdd} 1098n 0 1200n 0 1200.2n {vdd} 1297.8n {vdd} 1298n 0 1400n 0 1400.2n {vdd} 1497.8n {vdd} 1498n 0 1600n 0 1600.2n {vdd} 1697.8n {vdd} 1698n 0 1800n 0 1800.2n {vdd} 1897.8n {vdd} 1898n 0 2000n 0 2000.2n {vdd} 2097.8n {vdd} 2098n 0 2200n 0 2200.2n {vdd} 2297.8n {vdd} 2298n 0 2400n 0 2400.2n {vdd} 2497.8n {vdd} 2498n 0 2600n 0 2600.2n {vdd} 2697.8n {vdd} 2698n 0 2800n 0 2800.2n {vdd} 2897.8n {vdd} 2898n 0 3000n 0 3000.2n {vdd} 3097.8n {vdd} 3098n 0 3200n 0 3200.2n {vdd} 3297.8n {vdd} 3298n 0 3400n 0 3400.2n {vdd} 3497.8n {vdd} 3498n 0 3600n 0 3600.2n {vdd} 3697.8n {vdd} 3698n 0 3800n 0 3800.2n {vdd} 3897.8n {vdd} 3898n 0 4000n 0 4000.2n {vdd} 4097.8n {vdd} 4098n 0 4200n 0 4200.2n {vdd} 4297.8n {vdd} 4298n 0 4400n 0 4400.2n {vdd} 4497.8n {vdd} 4498n 0 4600n 0 4600.2n {vdd} 4697.8n {vdd} 4698n 0 4800n 0 4800.2n {vdd} 4897.8n {vdd} 4898n 0 5000n 0 5000.2n {vdd} 5097.8n {vdd} 5098n 0 5200n 0 5200.2n {vdd} 5297.8n {vdd} 5298n 0 5400n 0 5400.2n {vdd} 5497.8n {vdd} 5498n 0 5600n 0 5600.2n {vdd} 5697.8n {vdd} 5698n 0 5800n 0 5800.2n {vdd} 5897.8n {vdd} 5898n 0 6000n 0 6000.2n {vdd} 6097.8n {vdd} 6098n 0 6200n 0 6200.2n {vdd} 6297.8n {vdd} 6298n 0 6400n 0 6400.2n {vdd} 6497.8n {vdd} 6498n 0 6600n 0 6600.2n {vdd} 6697.8n {vdd} 6698n 0 6800n 0 6800.2n {vdd} 6897.8n {vdd} 6898n 0 7000n 0 7000.2n {vdd} 7097.8n {vdd} 7098n 0 7200n 0 7200.2n {vdd} 7297.8n {vdd} 7298n 0 7400n 0 7400.2n {vdd} 7497.8n {vdd} 7498n 0 7600n 0 7600.2n {vdd} 7697.8n {vdd} 7698n 0 7800n 0 7800.2n {vdd} 7897.8n {vdd} 7898n 0 8000n 0 8000.2n {vdd} 8097.8n {vdd} 8098n 0 8200n 0 8200.2n {vdd} 8297.8n {vdd} 8298n 0 8400n 0 8400.2n {vdd} 8497.8n {vdd} 8498n 0 8600n 0 8600.2n {vdd} 8697.8n {vdd} 8698n 0 8800n 0 8800.2n {vdd} 8897.8n {vdd} 8898n 0 9000n 0 9000.2n {vdd} 9097.8n {vdd} 9098n 0 9200n 0 9200.2n {vdd} 9297.8n {vdd} 9298n 0 9400n 0 9400.2n {vdd} 9497.8n {vdd} 9498n 0 9600n 0 9600.2n {vdd} 9697.8n {vdd} 9698n 0 9800n 0 9800.2n {vdd} 9897.8n {vdd} 9898n 0 10000n 0 10000.2n {vdd} 10097.8n {vdd} 10098n 0 10200n 0 10200.2n {vdd} 10297.8n {vdd} 10298n 0 10400n 0 10400.2n {vdd} 10497.8n {vdd} 10498n 0 10600n 0 10600.2n {vdd} 10697.8n {vdd} 10698n 0 10800n 0 10800.2n {vdd} 10897.8n {vdd} 10898n 0 11000n 0 11000.2n {vdd} 11097.8n {vdd} 11098n 0 11200n 0 11200.2n {vdd} 11297.8n {vdd} 11298n 0 11400n 0 11400.2n {vdd} 11497.8n {vdd} 11498n 0 11600n 0 11600.2n {vdd} 11697.8n {vdd} 11698n 0 11800n 0 11800.2n {vdd} 11897.8n {vdd} 11898n 0 12401.5n 0 12401.7n {vdd} 12499.3n {vdd} 12499.5n 0 12601.5n 0 12601.7n {vdd} 12699.3n {vdd} 12699.5n 0 12801.5n 0 12801.7n {vdd} 12899.3n {vdd} 12899.5n 0 13001.5n 0 13001.7n {vdd} 13099.3n {vdd} 13099.5n 0 13201.5n 0 13201.7n {vdd} 13299.3n {vdd} 13299.5n 0 13401.5n 0 13401.7n {vdd} 13499.3n {vdd} 13499.5n 0 13601.5n 0 13601.7n {vdd} 13699.3n {vdd} 13699.5n 0 13801.5n 0 13801.7n {vdd} 13899.3n {vdd} 13899.5n 0 14001.5n 0 14001.7n {vdd} 14099.3n {vdd} 14099.5n 0 14201.5n 0 14201.7n {vdd} 14299.3n {vdd} 14299.5n 0 14401.5n 0 14401.7n {vdd} 14499.3n {vdd} 14499.5n 0 14601.5n 0 14601.7n {vdd} 14699.3n {vdd} 14699.5n 0 14801.5n 0 14801.7n {vdd} 14899.3n {vdd} 14899.5n 0 15001.5n 0 15001.7n {vdd} 15099.3n {vdd} 15099.5n 0 15201.5n 0 15201.7n {vdd} 15299.3n {vdd} 15299.5n 0 15401.5n 0 15401.7n {vdd} 15499.3n {vdd} 15499.5n 0 15601.5n 0 15601.7n {vdd} 15699.3n {vdd} 15699.5n 0 16203n 0 16203.2n {vdd} 16300.8n {vdd} 16301n 0 16403n 0 16403.2n {vdd} 16500.8n {vdd} 16501n 0 16603n 0 16603.2n {vdd} 16700.8n {vdd} 16701n 0 16803n 0 16803.2n {vdd} 16900.8n {vdd} 16901n 0 17003n 0 17003.2n {vdd} 17100.8n {vdd} 17101n 0)
vp1d p1d 0 pwl(0n {vdd} 0.2n {vdd} 98.6n {vdd} 98.8n 0 200n 0 200.2n {vdd} 298.6n {vdd} 298.8n 0 400n 0 400.2n {vdd} 498.6n {vdd} 498.8n 0 600n 0 600.2n {vdd} 698.6n {vdd} 698.8n 0 800n 0 800.2n {vdd} 898.6n {vdd} 898.8n 0 1000n 0 1000.2n {vdd} 1098.6n {vdd} 1098.8n 0 1200n 0 1200.2n {vdd} 1298.6n {vdd} 1298.8n 0 1400n 0 1400.2n {vdd} 1498.6n {vdd} 1498.8n 0 1600n 0 1600.2n {vdd} 1698.6n {vdd} 1698.8n 0 1800n 0 1800.2n {vdd} 1898.6n {vdd} 1898.8n 0 2000n 0 2000.2n {vdd} 2098.6n {vdd} 2098.8n 0 2200n 0 2200.2n {vdd} 2298.6n {vdd} 2298.8n 0 2400n 0 2400.2n {vdd} 2498.6n {vdd} 2498.8n 0 2600n 0 2600.2n {vdd} 2698.6n {vdd} 2698.8n 0 2800n 0 2800.2n {vdd} 2898.6n {vdd} 2898.8n 0 3000n 0 3000.2n {vdd} 3098.6n {vdd} 3098.8n 0 3200n 0 3200.2n {vdd} 3298.6n {vdd} 3298.8n 0 3400n 0 3400.2n {vdd} 3498.6n {vdd} 3498.8n 0 3600n 0 3600.2n {vdd} 3698.6n {vdd} 3698.8n 0 3800n 0 3800.2n {vdd} 3898.6n {vdd} 3898.8n 0 4000n 0 4000.2n {vdd} 4098.6n {vdd} 4098.8n 0 4200n 0 4200.2n {vdd} 4298.6n {vdd} 4298.8n 0 4400n 0 4400.2n {vdd} 4498.6n {vdd} 4498.8n 0 4600n 0 4600.2n {vdd} 4698.6n {vdd} 4698.8n 0 4800n 0 4800.2n {vdd} 4898.6n {vdd} 4898.8n 0 5000n 0 5000.2n {vdd} 5098.6n {vdd} 5098.8n 0 5200n 0 5200.2n {vdd} 5298.6n {vdd} 5298.8n 0 5400n 0 5400.2n {vdd} 5498.6n {vdd} 5498.8n 0 5600n 0 5600.2n {vdd} 5698.6n {vdd} 5698.8n 0 5800n 0 5800.2n {vdd} 5898.6n {vdd} 5898.8n 0 6000n 0 6000.2n {vdd} 6098.6n {vdd} 6098.8n 0 6200n 0 6200.2n {vdd} 6298.6n {vdd} 6298.8n 0 6400n 0 6400.2n {vdd} 6498.6n {vdd} 6498.8n 0 6600n 0 6600.2n {vdd} 6698.6n {vdd} 6698.8n 0 6800n 0 6800.2n {vdd} 6898.6n {vdd} 6898.8n 0 7000n 0 7000.2n {vdd} 7098.6n {vdd} 7098.8n 0 7200n 0 7200.2n {vdd} 7298.6n {vdd} 7298.8n 0 7400n 0 7400.2n {vdd} 7498.6n {vdd} 7498.8n 0 7600n 0 7600.2n {vdd} 7698.6n {vdd} 7698.8n 0 7800n 0 7800.2n {vdd} 7898.6n {vdd} 7898.8n 0 8000n 0 8000.2n {vdd} 8098.6n {vdd} 8098.8n 0 8200n 0 8200.2n {vdd} 8298.6n {vdd} 8298.8n 0 8400n 0 8400.2n {vdd} 8498.6n {vdd} 8498.8n 0 8600n 0 8600.2n {vdd} 8698.6n {vdd} 8698.8n 0 8800n 0 8800.2n {vdd} 8898.6n {vdd} 8898.8n 0 9000n 0 9000.2n {vdd} 9098.6n {vdd} 9098.8n 0 9200n 0 9200.2n {vdd} 9298.6n {vdd} 9298.8n 0 9400n 0 9400.2n {vdd} 9498.6n {vdd} 9498.8n 0 9600n 0 9600.2n {vdd} 9698.6n {vdd} 9698.8n 0 9800n 0 9800.2n {vdd} 9898.6n {vdd} 9898.8n 0 10000n 0 10000.2n {vdd} 10098.6n {vdd} 10098.8n 0 10200n 0 10200.2n {vdd} 10298.6n {vdd} 10298.8n 0 10400n 0 10400.2n {vdd} 10498.6n {vdd} 10498.8n 0 10600n 0 10600.2n {vdd} 10698.6n {vdd} 10698.8n 0 10800n 0 10800.2n {vdd} 10898.6n {vdd} 10898.8n 0 11000n 0 11000.2n {vdd} 11098.6n {vdd} 11098.8n 0 11200n 0 11200.2n {vdd} 11298.6n {vdd} 11298.8n 0 11400n 0 11400.2n {vdd} 11498.6n {vdd} 11498.8n 0 11600n 0 11600.2n {vdd} 11698.6n {vdd} 11698.8n 0 11800n 0 11800.2n {vdd} 11898.6n {vdd} 11898.8n 0 12401.5n 0 12401.7n {vdd} 12500.1n {vdd} 12500.3n 0 12601.5n 0 12601.7n {vdd} 12700.1n {vdd} 12700.3n 0 12801.5n 0 12801.7n {vdd} 12900.1n {vdd} 12900.3n 0 13001.5n 0 13001.7n {vdd} 13100.1n {vdd} 13100.3n 0 13201.5n 0 13201.7n {vdd} 13300.1n {vdd} 13300.3n 0 13401.5n 0 13401.7n {vdd} 13500.1n {vdd} 13500.3n 0 13601.5n 0 13601.7n {vdd} 13700.1n {vdd} 13700.3n 0 13801.5n 0 13801.7n {vdd} 13900.1n {vdd} 13900.3n 0 14001.5n 0 14001.7n {vdd} 14100.1n {vdd} 14100.3n 0 14201.5n 0 14201.7n {vdd} 14300.1n {vdd} 14300.3n 0 14401.5n 0 14401.7n {vdd} 14500.1n {vdd} 14500.3n 0 14601.5n 0 14601.7n {vdd} 14700.1n {vdd} 14700.3n 0 14801.5n 0 14801.7n {vdd} 14900.1n {vdd} 14900.3n 0 15001.5n 0 15001.7n {vdd} 15100.1n {vdd} 15100.3n 0 15201.5n 0 15201.7n {vdd} 15300.1n {vdd} 15300.3n 0 15401.5n 0 15401.7n {vdd} 15500.1n {vdd} 15500.3n 0 15601.5n 0 15601.7n {vdd} 15700.1n {vdd} 15700.3n 0 16203n 0 16203.2n {vdd} 16301.6n {vdd} 16301.8n 0 16403n 0 16403.2n {vdd} 16501.6n {vdd} 16501.8n 0 16603n 0 16603.2n {vdd} 16701.6n {vdd} 16701.8n 0 16803n 0 16803.2n {vdd} 16901.6n {vdd} 16901.8n 0 17003n 0 17003.2n {vdd} 17101.6n {vdd} 17101.8n 0)
vp2 p2 0 pwl(0n 0 99.4n 0 99.6n {vdd} 198n {vdd} 198.2n 0 299.4n 0 299.6n {vdd} 398n {vdd} 398.2n 0 499.4n 0 499.6n {vdd} 598n {vdd} 598.2n 0 699.4n 0 699.6n {vdd} 798n {vdd} 798.2n 0 899.4n 0 899.6n {vdd} 998n {vdd} 998.2n 0 1099.4n 0 1099.6n {vdd} 1198n {vdd} 1198.2n 0 1299.4n 0 1299.6n {vdd} 1398n {vdd} 1398.2n 0 1499.4n 0 1499.6n {vdd} 1598n {vdd} 1598.2n 0 1699.4n 0 1699.6n {vdd} 1798n {vdd} 1798.2n 0 1899.4n 0 1899.6n {vdd} 1998n {vdd} 1998.2n 0 2099.4n 0 2099.6n {vdd} 2198n {vdd} 2198.2n 0 2299.4n 0 2299.6n {vdd} 2398n {vdd} 2398.2n 0 2499.4n 0 2499.6n {vdd} 2598n {vdd} 2598.2n 0 2699.4n 0 2699.6n {vdd} 2798n {vdd} 2798.2n 0 2899.4n 0 2899.6n {vdd} 2998n {vdd} 2998.2n 0 3099.4n 0 3099.6n {vdd} 3198n {vdd} 3198.2n 0 3299.4n 0 3299.6n {vdd} 3398n {vdd} 3398.2n 0 3499.4n 0 3499.6n {vdd} 3598n {vdd} 3598.2n 0 3699.4n 0 3699.6n {vdd} 3798n {vdd} 3798.2n 0 3899.4n 0 3899.6n {vdd} 3998n {vdd} 3998.2n 0 4099.4n 0 4099.6n {vdd} 4198n {vdd} 4198.2n 0 4299.4n 0 4299.6n {vdd} 4398n {vdd} 4398.2n 0 4499.4n 0 4499.6n {vdd} 4598n {vdd} 4598.2n 0 4699.4n 0 4699.6n {vdd} 4798n {vdd} 4798.2n 0 4899.4n 0 4899.6n {vdd} 4998n {vdd} 4998.2n 0 5099.4n 0 5099.6n {vdd} 5198n {vdd} 5198.2n 0 5299.4n 0 5299.6n {vdd} 5398n {vdd} 5398.2n 0 5499.4n 0 5499.6n {vdd} 5598n {vdd} 5598.2n 0 5699.4n 0 5699.6n {vdd} 5798n {vdd} 5798.2n 0 5899.4n 0 5899.6n {vdd} 5998n {vdd} 5998.2n 0 6099.4n 0 6099.6n {vdd} 6198n {vdd} 6198.2n 0 6299.4n 0 6299.6n {vdd} 6398n {vdd} 6398.2n 0 6499.4n 0 6499.6n {vdd} 6598n {vdd} 6598.2n 0 6699.4n 0 6699.6n {vdd} 6798n {vdd} 6798.2n 0 6899.4n 0 6899.6n {vdd} 6998n {vdd} 6998.2n 0 7099.4n 0 7099.6n {vdd} 7198n {vdd} 7198.2n 0 7299.4n 0 7299.6n {vdd} 7398n {vdd} 7398.2n 0 7499.4n 0 7499.6n {vdd} 7598n {vdd} 7598.2n 0 7699.4n 0 7699.6n {vdd} 7798n {vdd} 7798.2n 0 7899.4n 0 7899.6n {vdd} 7998n {vdd} 7998.2n 0 8099.4n 0 8099.6n {vdd} 8198n {vdd} 8198.2n 0 8299.4n 0 8299.6n {vdd} 8398n {vdd} 8398.2n 0 8499.4n 0 8499.6n {vdd} 8598n {vdd} 8598.2n 0 8699.4n 0 8699.6n {vdd} 8798n {vdd} 8798.2n 0 8899.4n 0 8899.6n {vdd} 8998n {vdd} 8998.2n 0 9099.4n 0 9099.6n {vdd} 9198n {vdd} 9198.2n 0 9299.4n 0 9299.6n {vdd} 9398n {vdd} 9398.2n 0 9499.4n 0 9499.6n {vdd} 9598n {vdd} 9598.2n 0 9699.4n 0 9699.6n {vdd} 9798n {vdd} 9798.2n 0 9899.4n 0 9899.6n {vdd} 9998n {vdd} 9998.2n 0 10099.4n 0 10099.6n {vdd} 10198n {vdd} 10198.2n 0 10299.4n 0 10299.6n {vdd} 10398n {vdd} 10398.2n 0 10499.4n 0 10499.6n {vdd} 10598n {vdd} 10598.2n 0 10699.4n 0 10699.6n {vdd} 10798n {vdd} 10798.2n 0 10899.4n 0 10899.6n {vdd} 10998n {vdd} 10998.2n 0 11099.4n 0 11099.6n {vdd} 11198n {vdd} 11198.2n 0 11299.4n 0 11299.6n {vdd} 11398n {vdd} 11398.2n 0 11499.4n 0 11499.6n {vdd} 11598n {vdd} 11598.2n 0 11699.4n 0 11699.6n {vdd} 11798n {vdd} 11798.2n 0 11899.4n 0 11899.6n {vdd} 12399.5n {vdd} 12399.7n 0 12500.9n 0 12501.1n {vdd} 12599.5n {vdd} 12599.7n 0 12700.9n 0 12701.1n {vdd} 12799.5n {vdd} 12799.7n 0 12900.9n 0 12901.1n {vdd} 12999.5n {vdd} 12999.7n 0 13100.9n 0 13101.1n {vdd} 13199.5n {vdd} 13199.7n 0 13300.9n 0 13301.1n {vdd} 13399.5n {vdd} 13399.7n 0 13500.9n 0 13501.1n {vdd} 13599.5n {vdd} 13599.7n 0 13700.9n 0 13701.1n {vdd} 13799.5n {vdd} 13799.7n 0 13900.9n 0 13901.1n {vdd} 13999.5n {vdd} 13999.7n 0 14100.9n 0 14101.1n {vdd} 14199.5n {vdd} 14199.7n 0 14300.9n 0 14301.1n {vdd} 14399.5n {vdd} 14399.7n 0 14500.9n 0 14501.1n {vdd} 14599.5n {vdd} 14599.7n 0 14700.9n 0 14701.1n {vdd} 14799.5n {vdd} 14799.7n 0 14900.9n 0 14901.1n {vdd} 14999.5n {vdd} 14999.7n 0 15100.9n 0 15101.1n {vdd} 15199.5n {vdd} 15199.7n 0 15300.9n 0 15301.1n {vdd} 15399.5n {vdd} 15399.7n 0 15500.9n 0 15501.1n {vdd} 15599.5n {vdd} 15599.7n 0 15700.9n 0 15701.1n {vdd} 16201n {vdd} 16201.2n 0 16302.4n 0 16302.6n {vdd} 16401n {vdd} 16401.2n 0 16502.4n 0 16502.6n {vdd} 16601n {vdd} 16601.2n 0 16702.4n 0 16702.6n {vdd} 16801n {vdd} 16801.2n 0 16902.4n 0 16902.6n {vdd} 17001n {vdd} 17001.2n 0 17102.4n 0 17102.6n {vdd} 17201n {vdd} 17201.2n 0)
vp2d p2d 0 pwl(0n 0 99.4n 0 99.6n {vdd} 198.6n {vdd} 198.8n 0 299.4n 0 299.6n {vdd} 398.6n {vdd} 398.8n 0 499.4n 0 499.6n {vdd} 598.6n {vdd} 598.8n 0 699.4n 0 699.6n {vdd} 798.6n {vdd} 798.8n 0 899.4n 0 899.6n {vdd} 998.6n {vdd} 998.8n 0 1099.4n 0 1099.6n {vdd} 1198.6n {vdd} 1198.8n 0 1299.4n 0 1299.6n {vdd} 1398.6n {vdd} 1398.8n 0 1499.4n 0 1499.6n {vdd} 1598.6n {vdd} 1598.8n 0 1699.4n 0 1699.6n {vdd} 1798.6n {vdd} 1798.8n 0 1899.4n 0 1899.6n {vdd} 1998.6n {vdd} 1998.8n 0 2099.4n 0 2099.6n {vdd} 2198.6n {vdd} 2198.8n 0 2299.4n 0 2299.6n {vdd} 2398.6n {vdd} 2398.8n 0 2499.4n 0 2499.6n {vdd} 2598.6n {vdd} 2598.8n 0 2699.4n 0 2699.6n {vdd} 2798.6n {vdd} 2798.8n 0 2899.4n 0 2899.6n {vdd} 2998.6n {vdd} 2998.8n 0 3099.4n 0 3099.6n {vdd} 3198.6n {vdd} 3198.8n 0 3299.4n 0 3299.6n {vdd} 3398.6n {vdd} 3398.8n 0 3499.4n 0 3499.6n {vdd} 3598.6n {vdd} 3598.8n 0 3699.4n 0 3699.6n {vdd} 3798.6n {vdd} 3798.8n 0 3899.4n 0 3899.6n {vdd} 3998.6n {vdd} 3998.8n 0 4099.4n 0 4099.6n {vdd} 4198.6n {vdd} 4198.8n 0 4299.4n 0 4299.6n {vdd} 4398.6n {vdd} 4398.8n 0 4499.4n 0 4499.6n {vdd} 4598.6n {vdd} 4598.8n 0 4699.4n 0 4699.6n {vdd} 4798.6n {vdd} 4798.8n 0 4899.4n 0 4899.6n {vdd} 4998.6n {vdd} 4998.8n 0 5099.4n 0 5099.6n {vdd} 5198.6n {vdd} 5198.8n 0 5299.4n 0 5299.6n {vdd} 5398.6n {vdd} 5398.8n 0 5499.4n 0 5499.6n {vdd} 5598.6n {vdd} 5598.8n 0 5699.4n 0 5699.6n {vdd} 5798.6n {vdd} 5798.8n 0 5899.4n 0 5899.6n {vdd} 5998.6n {vdd} 5998.8n 0 6099.4n 0 6099.6n {vdd} 6198.6n {vdd} 6198.8n 0 6299.4n 0 6299.6n {vdd} 6398.6n {vdd} 6398.8n 0 6499.4n 0 6499.6n {vdd} 6598.6n {vdd} 6598.8n 0 6699.4n 0 6699.6n {vdd} 6798.6n {vdd} 6798.8n 0 6899.4n 0 6899.6n {vdd} 6998.6n {vdd} 6998.8n 0 7099.4n 0 7099.6n {vdd} 7198.6n {vdd} 7198.8n 0 7299.4n 0 7299.6n {vdd} 7398.6n {vdd} 7398.8n 0 7499.4n 0 7499.6n {vdd} 7598.6n {vdd} 7598.8n 0 7699.4n 0 7699.6n {vdd} 7798.6n {vdd} 7798.8n 0 7899.4n 0 7899.6n {vdd} 7998.6n {vdd} 7998.8n 0 8099.4n 0 8099.6n {vdd} 8198.6n {vdd} 8198.8n 0 8299.4n 0 8299.6n {vdd} 8398.6n {vdd} 8398.8n 0 8499.4n 0 8499.6n {vdd} 8598.6n {vdd} 8598.8n 0 8699.4n 0 8699.6n {vdd} 8798.6n {vdd} 8798.8n 0 8899.4n 0 8899.6n {vdd} 8998.6n {vdd} 8998.8n 0 9099.4n 0 9099.6n {vdd} 9198.6n {vdd} 9198.8n 0 9299.4n 0 9299.6n {vdd} 9398.6n {vdd} 9398.8n 0 9499.4n 0 9499.6n {vdd} 9598.6n {vdd} 9598.8n 0 9699.4n 0 9699.6n {vdd} 9798.6n {vdd} 9798.8n 0 9899.4n 0 9899.6n {vdd} 9998.6n {vdd} 9998.8n 0 10099.4n 0 10099.6n {vdd} 10198.6n {vdd} 10198.8n 0 10299.4n 0 10299.6n {vdd} 10398.6n {vdd} 10398.8n 0 10499.4n 0 10499.6n {vdd} 10598.6n {vdd} 10598.8n 0 10699.4n 0 10699.6n {vdd} 10798.6n {vdd} 10798.8n 0 10899.4n 0 10899.6n {vdd} 10998.6n {vdd} 10998.8n 0 11099.4n 0 11099.6n {vdd} 11198.6n {vdd} 11198.8n 0 11299.4n 0 11299.6n {vdd} 11398.6n {vdd} 11398.8n 0 11499.4n 0 11499.6n {vdd} 11598.6n {vdd} 11598.8n 0 11699.4n 0 11699.6n {vdd} 11798.6n {vdd} 11798.8n 0 11899.4n 0 11899.6n {vdd} 12400.1n {vdd} 12400.3n 0 12500.9n 0 12501.1n {vdd} 12600.1n {vdd} 12600.3n 0 12700.9n 0 12701.1n {vdd} 12800.1n {vdd} 12800.3n 0 12900.9n 0 12901.1n {vdd} 13000.1n {vdd} 13000.3n 0 13100.9n 0 13101.1n {vdd} 13200.1n {vdd} 13200.3n 0 13300.9n 0 13301.1n {vdd} 13400.1n {vdd} 13400.3n 0 13500.9n 0 13501.1n {vdd} 13600.1n {vdd} 13600.3n 0 13700.9n 0 13701.1n {vdd} 13800.1n {vdd} 13800.3n 0 13900.9n 0 13901.1n {vdd} 14000.1n {vdd} 14000.3n 0 14100.9n 0 14101.1n {vdd} 14200.1n {vdd} 14200.3n 0 14300.9n 0 14301.1n {vdd} 14400.1n {vdd} 14400.3n 0 14500.9n 0 14501.1n {vdd} 14600.1n {vdd} 14600.3n 0 14700.9n 0 14701.1n {vdd} 14800.1n {vdd} 14800.3n 0 14900.9n 0 14901.1n {vdd} 15000.1n {vdd} 15000.3n 0 15100.9n 0 15101.1n {vdd} 15200.1n {vdd} 15200.3n 0 15300.9n 0 15301.1n {vdd} 15400.1n {vdd} 15400.3n 0 15500.9n 0 15501.1n {vdd} 15600.1n {vdd} 15600.3n 0 15700.9n 0 15701.1n {vdd} 16201.6n {vdd} 16201.8n 0 16302.4n 0 16302.6n {vdd} 16401.6n {vdd} 16401.8n 0 16502.4n 0 16502.6n {vdd} 16601.6n {vdd} 16601.8n 0 16702.4n 0 16702.6n {vdd} 16801.6n {vdd} 16801.8n 0 16902.4n 0 16902.6n {vdd} 17001.6n {vdd} 17001.8n 0 17102.4n 0 17102.6n {vdd} 17201.6n {vdd} 17201.8n 0)
.param judged_cycle1 = 11800n
.param judged_cycle2 = 15601.5n
.csparam judged_amp1 = 11899.5n
.csparam judged_amp2 = 15701n
.csparam record_end = 17202n
vtick tick 0 pwl(0 0 11898.5n 0 11899n 1 11899.5n 0 11900n 1 11900.5n 0 11901n 1 11901.5n 0 11902n 1 11902.5n 0 11903n 1 11903.5n 0
+ 11904n 1 11904.5n 0 11905n 1 11905.5n 0 11906n 1 11906.5n 0 11907n 1 11907.5n 0 11908n 1 11908.5n 0 11909n 1 11909.5n 0
+ 11910n 1 11910.5n 0 11911n 1 11911.5n 0 11912n 1 11912.5n 0 11913n 1 11913.5n 0 11914n 1 11914.5n 0 11915n 1 11915.5n 0
+ 11916n 1 11916.5n 0 11917n 1 11917.5n 0 11918n 1 11918.5n 0 11919n 1 11919.5n 0 11920n 1 11920.5n 0 11921n 1 11921.5n 0
+ 11922n 1 11922.5n 0 11923n 1 11923.5n 0 11924n 1 11924.5n 0 11925n 1 11925.5n 0 11926n 1 11926.5n 0 11927n 1 11927.5n 0
+ 11928n 1 11928.5n 0 11929n 1 11929.5n 0 11930n 1 11930.5n 0 11931n 1 11931.5n 0 11932n 1 11932.5n 0 11933n 1 11933.5n 0
+ 11934n 1 11934.5n 0 11935n 1 11935.5n 0 11936n 1 11936.5n 0 11937n 1 11937.5n 0 11938n 1 11938.5n 0 11939n 1 11939.5n 0
+ 11940n 1 11940.5n 0 11941n 1 11941.5n 0 11942n 1 11942.5n 0 11943n 1 11943.5n 0 11944n 1 11944.5n 0 11945n 1 11945.5n 0
+ 11946n 1 11946.5n 0 11947n 1 11947.5n 0 11948n 1 11948.5n 0 11949n 1 11949.5n 0 11950n 1 11950.5n 0 11951n 1 11951.5n 0
+ 11952n 1 11952.5n 0 11953n 1 11953.5n 0 11954n 1 11954.5n 0 11955n 1 11955.5n 0 11956n 1 11956.5n 0 11957n 1 11957.5n 0
+ 11958n 1 11958.5n 0 11959n 1 11959.5n 0 11960n 1 11960.5n 0 11961n 1 11961.5n 0 11962n 1 11962.5n 0 11963n 1 11963.5n 0
+ 11964n 1 11964.5n 0 11965n 1 11965.5n 0 11966n 1 11966.5n 0 11967n 1 11967.5n 0 11968n 1 11968.5n 0 11969n 1 11969.5n 0
+ 11970n 1 11970.5n 0 11971n 1 11971.5n 0 11972n 1 11972.5n 0 11973n 1 11973.5n 0 11974n 1 11974.5n 0 11975n 1 11975.5n 0
+ 11976n 1 11976.5n 0 11977n 1 11977.5n 0 11978n 1 11978.5n 0 11979n 1 11979.5n 0 11980n 1 11980.5n 0 15700n 1 15700.5n 0
+ 15701n 1 15701.5n 0 15702n 1 15702.5n 0 15703n 1 15703.5n 0 15704n 1 15704.5n 0 15705n 1 15705.5n 0 15706n 1 15706.5n 0
+ 15707n 1 15707.5n 0 15708n 1 15708.5n 0 15709n 1 15709.5n 0 15710n 1 15710.5n 0 15711n 1 15711.5n 0 15712n 1 15712.5n 0
+ 15713n 1 15713.5n 0 15714n 1 15714.5n 0 15715n 1 15715.5n 0 15716n 1 15716.5n 0 15717n 1 15717.5n 0 15718n 1 15718.5n 0
+ 15719n 1 15719.5n 0 15720n 1 15720.5n 0 15721n 1 15721.5n 0 15722n 1 15722.5n 0 15723n 1 15723.5n 0 15724n 1 15724.5n 0
+ 15725n 1 15725.5n 0 15726n 1 15726.5n 0 15727n 1 15727.5n 0 15728n 1 15728.5n 0 15729n 1 15729.5n 0 15730n 1 15730.5n 0
+ 15731n 1 15731.5n 0 15732n 1 15732.5n 0 15733n 1 15733.5n 0 15734n 1 15734.5n 0 15735n 1 15735.5n 0 15736n 1 15736.5n 0
+ 15737n 1 15737.5n 0 15738n 1 15738.5n 0 15739n 1 15739.5n 0 15740n 1 15740.5n 0 15741n 1 15741.5n 0 15742n 1 15742.5n 0
+ 15743n 1 15743.5n 0 15744n 1 15744.5n 0 15745n 1 15745.5n 0 15746n 1 15746.5n 0 15747n 1 15747.5n 0 15748n 1 15748.5n 0
+ 15749n 1 15749.5n 0 15750n 1 15750.5n 0 15751n 1 15751.5n 0 15752n 1 15752.5n 0 15753n 1 15753.5n 0 15754n 1 15754.5n 0
+ 15755n 1 15755.5n 0 15756n 1 15756.5n 0 15757n 1 15757.5n 0 15758n 1 15758.5n 0 15759n 1 15759.5n 0 15760n 1 15760.5n 0
+ 15761n 1 15761.5n 0 15762n 1 15762.5n 0 15763n 1 15763.5n 0 15764n 1 15764.5n 0 15765n 1 15765.5n 0 15766n 1 15766.5n 0
+ 15767n 1 15767.5n 0 15768n 1 15768.5n 0 15769n 1 15769.5n 0 15770n 1 15770.5n 0 15771n 1 15771.5n 0 15772n 1 15772.5n 0
+ 15773n 1 15773.5n 0 15774n 1 15774.5n 0 15775n 1 15775.5n 0 15776n 1 15776.5n 0 15777n 1 15777.5n 0 15778n 1 15778.5n 0
+ 15779n 1 15779.5n 0 15780n 1 15780.5n 0 15781n 1 15781.5n 0 15782n 1)
rtick tick 0 1meg

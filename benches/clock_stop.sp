* clock_stop testbench: CLK held low for 2 us after lock, READY, rail hold and restart
.param vdd=1.8 en_dc=0
.include harness.spice
vquiet vdd_t 0     0

*------------------------------------------------------------------ clock with a stop
* 75 periods, so the last edge falls at 3.7375 us, after READY; edges return at 5.7625 us.
* The clock is one PWL source, because a pulse train with a pulse count stopped the
* transient with "Timestep too small" at a period boundary after its last pulse.
vstop  clks_s 0      pwl(
+ 0n 0
+ 12.5n 0  13n {vdd}  37.5n {vdd}  38n 0  62.5n 0  63n {vdd}  87.5n {vdd}  88n 0
+ 112.5n 0  113n {vdd}  137.5n {vdd}  138n 0  162.5n 0  163n {vdd}  187.5n {vdd}  188n 0
+ 212.5n 0  213n {vdd}  237.5n {vdd}  238n 0  262.5n 0  263n {vdd}  287.5n {vdd}  288n 0
+ 312.5n 0  313n {vdd}  337.5n {vdd}  338n 0  362.5n 0  363n {vdd}  387.5n {vdd}  388n 0
+ 412.5n 0  413n {vdd}  437.5n {vdd}  438n 0  462.5n 0  463n {vdd}  487.5n {vdd}  488n 0
+ 512.5n 0  513n {vdd}  537.5n {vdd}  538n 0  562.5n 0  563n {vdd}  587.5n {vdd}  588n 0
+ 612.5n 0  613n {vdd}  637.5n {vdd}  638n 0  662.5n 0  663n {vdd}  687.5n {vdd}  688n 0
+ 712.5n 0  713n {vdd}  737.5n {vdd}  738n 0  762.5n 0  763n {vdd}  787.5n {vdd}  788n 0
+ 812.5n 0  813n {vdd}  837.5n {vdd}  838n 0  862.5n 0  863n {vdd}  887.5n {vdd}  888n 0
+ 912.5n 0  913n {vdd}  937.5n {vdd}  938n 0  962.5n 0  963n {vdd}  987.5n {vdd}  988n 0
+ 1012.5n 0  1013n {vdd}  1037.5n {vdd}  1038n 0  1062.5n 0  1063n {vdd}  1087.5n {vdd}  1088n 0
+ 1112.5n 0  1113n {vdd}  1137.5n {vdd}  1138n 0  1162.5n 0  1163n {vdd}  1187.5n {vdd}  1188n 0
+ 1212.5n 0  1213n {vdd}  1237.5n {vdd}  1238n 0  1262.5n 0  1263n {vdd}  1287.5n {vdd}  1288n 0
+ 1312.5n 0  1313n {vdd}  1337.5n {vdd}  1338n 0  1362.5n 0  1363n {vdd}  1387.5n {vdd}  1388n 0
+ 1412.5n 0  1413n {vdd}  1437.5n {vdd}  1438n 0  1462.5n 0  1463n {vdd}  1487.5n {vdd}  1488n 0
+ 1512.5n 0  1513n {vdd}  1537.5n {vdd}  1538n 0  1562.5n 0  1563n {vdd}  1587.5n {vdd}  1588n 0
+ 1612.5n 0  1613n {vdd}  1637.5n {vdd}  1638n 0  1662.5n 0  1663n {vdd}  1687.5n {vdd}  1688n 0
+ 1712.5n 0  1713n {vdd}  1737.5n {vdd}  1738n 0  1762.5n 0  1763n {vdd}  1787.5n {vdd}  1788n 0
+ 1812.5n 0  1813n {vdd}  1837.5n {vdd}  1838n 0  1862.5n 0  1863n {vdd}  1887.5n {vdd}  1888n 0
+ 1912.5n 0  1913n {vdd}  1937.5n {vdd}  1938n 0  1962.5n 0  1963n {vdd}  1987.5n {vdd}  1988n 0
+ 2012.5n 0  2013n {vdd}  2037.5n {vdd}  2038n 0  2062.5n 0  2063n {vdd}  2087.5n {vdd}  2088n 0
+ 2112.5n 0  2113n {vdd}  2137.5n {vdd}  2138n 0  2162.5n 0  2163n {vdd}  2187.5n {vdd}  2188n 0
+ 2212.5n 0  2213n {vdd}  2237.5n {vdd}  2238n 0  2262.5n 0  2263n {vdd}  2287.5n {vdd}  2288n 0
+ 2312.5n 0  2313n {vdd}  2337.5n {vdd}  2338n 0  2362.5n 0  2363n {vdd}  2387.5n {vdd}  2388n 0
+ 2412.5n 0  2413n {vdd}  2437.5n {vdd}  2438n 0  2462.5n 0  2463n {vdd}  2487.5n {vdd}  2488n 0
+ 2512.5n 0  2513n {vdd}  2537.5n {vdd}  2538n 0  2562.5n 0  2563n {vdd}  2587.5n {vdd}  2588n 0
+ 2612.5n 0  2613n {vdd}  2637.5n {vdd}  2638n 0  2662.5n 0  2663n {vdd}  2687.5n {vdd}  2688n 0
+ 2712.5n 0  2713n {vdd}  2737.5n {vdd}  2738n 0  2762.5n 0  2763n {vdd}  2787.5n {vdd}  2788n 0
+ 2812.5n 0  2813n {vdd}  2837.5n {vdd}  2838n 0  2862.5n 0  2863n {vdd}  2887.5n {vdd}  2888n 0
+ 2912.5n 0  2913n {vdd}  2937.5n {vdd}  2938n 0  2962.5n 0  2963n {vdd}  2987.5n {vdd}  2988n 0
+ 3012.5n 0  3013n {vdd}  3037.5n {vdd}  3038n 0  3062.5n 0  3063n {vdd}  3087.5n {vdd}  3088n 0
+ 3112.5n 0  3113n {vdd}  3137.5n {vdd}  3138n 0  3162.5n 0  3163n {vdd}  3187.5n {vdd}  3188n 0
+ 3212.5n 0  3213n {vdd}  3237.5n {vdd}  3238n 0  3262.5n 0  3263n {vdd}  3287.5n {vdd}  3288n 0
+ 3312.5n 0  3313n {vdd}  3337.5n {vdd}  3338n 0  3362.5n 0  3363n {vdd}  3387.5n {vdd}  3388n 0
+ 3412.5n 0  3413n {vdd}  3437.5n {vdd}  3438n 0  3462.5n 0  3463n {vdd}  3487.5n {vdd}  3488n 0
+ 3512.5n 0  3513n {vdd}  3537.5n {vdd}  3538n 0  3562.5n 0  3563n {vdd}  3587.5n {vdd}  3588n 0
+ 3612.5n 0  3613n {vdd}  3637.5n {vdd}  3638n 0  3662.5n 0  3663n {vdd}  3687.5n {vdd}  3688n 0
+ 3712.5n 0  3713n {vdd}  3737.5n {vdd}  3738n 0  5762.5n 0  5763n {vdd}  5787.5n {vdd}  5788n 0
+ 5812.5n 0  5813n {vdd}  5837.5n {vdd}  5838n 0  5862.5n 0  5863n {vdd}  5887.5n {vdd}  5888n 0
+ 5912.5n 0  5913n {vdd}  5937.5n {vdd}  5938n 0  5962.5n 0  5963n {vdd}  5987.5n {vdd}  5988n 0
+ 6012.5n 0  6013n {vdd}  6037.5n {vdd}  6038n 0  6062.5n 0  6063n {vdd}  6087.5n {vdd}  6088n 0
+ 6112.5n 0  6113n {vdd}  6137.5n {vdd}  6138n 0  6162.5n 0  6163n {vdd}  6187.5n {vdd}  6188n 0
+ 6212.5n 0  6213n {vdd}  6237.5n {vdd}  6238n 0  6262.5n 0  6263n {vdd}  6287.5n {vdd}  6288n 0
+ 6312.5n 0  6313n {vdd}  6337.5n {vdd}  6338n 0  6362.5n 0  6363n {vdd}  6387.5n {vdd}  6388n 0
+ 6412.5n 0  6413n {vdd}  6437.5n {vdd}  6438n 0  6462.5n 0  6463n {vdd}  6487.5n {vdd}  6488n 0
+ 6512.5n 0  6513n {vdd}  6537.5n {vdd}  6538n 0  6562.5n 0  6563n {vdd}  6587.5n {vdd}  6588n 0
+ 6612.5n 0  6613n {vdd}  6637.5n {vdd}  6638n 0  6662.5n 0  6663n {vdd}  6687.5n {vdd}  6688n 0
+ 6712.5n 0  6713n {vdd}  6737.5n {vdd}  6738n 0  6762.5n 0  6763n {vdd}  6787.5n {vdd}  6788n 0
+ 6812.5n 0  6813n {vdd}  6837.5n {vdd}  6838n 0  6862.5n 0  6863n {vdd}  6887.5n {vdd}  6888n 0
+ 6912.5n 0  6913n {vdd}  6937.5n {vdd}  6938n 0  6962.5n 0  6963n {vdd}  6987.5n {vdd}  6988n 0
+ 7012.5n 0  7013n {vdd}  7037.5n {vdd}  7038n 0  7062.5n 0  7063n {vdd}  7087.5n {vdd}  7088n 0
+ 7112.5n 0
+ )
rstop  clks_s clks   50
xdut   inp inn outp outn clks en ibias ready vrail vdd 0 orgmtune

*------------------------------------------------------------------ quiet input
vinp   inp_s 0     0
vinn   inn_s 0     0

.control
set num_threads=1
save v(vrail) v(ready) v(vdd) v(xdut.run)
option klu
* no tone above 1 MHz is measured here, so the step follows the truncation error
* between the clock edges, at most 2 ns (failure note 2.15)
tran 2n 7.1125u 0 2n
let half = v(vdd)[0]/2
let stop = 3.7375u
let back = 5.7625u

* lock before the stop
meas tran t_ready when v(ready)=$&half rise=1
meas tran vrail_lock avg v(vrail) from=3.2u to=3.7u
let ready_before_stop = t_ready lt stop

* READY falls and the rail holds while the clock is away
meas tran t_drop when v(ready)=$&half fall=1 td=$&stop
meas tran vrail_high max v(vrail) from=$&stop to=7.1125u
meas tran vrail_low min v(vrail) from=$&stop to=7.1125u
let ready_drop_us = (t_drop - stop)*1e6
let rail_hold_high_pct = (vrail_high/vrail_lock - 1)*100
let rail_hold_low_pct = (vrail_low/vrail_lock - 1)*100

* restart once the clock is back: the loop runs again and the rail stays locked
meas tran t_run_again when v(xdut.run)=$&half rise=1 td=$&back
meas tran vrail_end avg v(vrail) from=6.6125u to=7.1125u
let run_again_us = (t_run_again - back)*1e6
let rail_end_pct = (vrail_end/vrail_lock - 1)*100
print vrail_lock ready_before_stop ready_drop_us rail_hold_high_pct rail_hold_low_pct run_again_us rail_end_pct
shell python3 $ROOT/measure/cpu_time.py
.endc
.end

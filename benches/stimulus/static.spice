* Stimulus of the static bench, written by scripts/stimulus.py from scripts/schedule.py; do not edit
.param vl_level=1.3 vh_level=1.9
.csparam tstop=4.801250e-05
.csparam tmax=5.000000e-08
.csparam truncation=15
Vclk clk_source 0 pwl(0.0000n 0 250.0000n 0 252.0000n {dvdd} 500.0000n {dvdd} 502.0000n 0 750.0000n 0 752.0000n {dvdd} 1000.0000n {dvdd}
+ 1002.0000n 0 1250.0000n 0 1252.0000n {dvdd} 1500.0000n {dvdd} 1502.0000n 0 1750.0000n 0 1752.0000n {dvdd} 2000.0000n {dvdd}
+ 2002.0000n 0 2250.0000n 0 2252.0000n {dvdd} 2500.0000n {dvdd} 2502.0000n 0 2750.0000n 0 2752.0000n {dvdd} 3000.0000n {dvdd}
+ 3002.0000n 0 3250.0000n 0 3252.0000n {dvdd} 3500.0000n {dvdd} 3502.0000n 0 3750.0000n 0 3752.0000n {dvdd} 4000.0000n {dvdd}
+ 4002.0000n 0 4250.0000n 0 4252.0000n {dvdd} 4500.0000n {dvdd} 4502.0000n 0 4750.0000n 0 4752.0000n {dvdd} 5000.0000n {dvdd}
+ 5002.0000n 0 5250.0000n 0 5252.0000n {dvdd} 5500.0000n {dvdd} 5502.0000n 0 5750.0000n 0 5752.0000n {dvdd} 6000.0000n {dvdd}
+ 6002.0000n 0 6250.0000n 0 6252.0000n {dvdd} 6500.0000n {dvdd} 6502.0000n 0 6750.0000n 0 6752.0000n {dvdd} 7000.0000n {dvdd}
+ 7002.0000n 0 7250.0000n 0 7252.0000n {dvdd} 7500.0000n {dvdd} 7502.0000n 0 7750.0000n 0 7752.0000n {dvdd} 8000.0000n {dvdd}
+ 8002.0000n 0 8250.0000n 0 8252.0000n {dvdd} 8500.0000n {dvdd} 8502.0000n 0 8750.0000n 0 8752.0000n {dvdd} 9000.0000n {dvdd}
+ 9002.0000n 0 9250.0000n 0 9252.0000n {dvdd} 9500.0000n {dvdd} 9502.0000n 0 9750.0000n 0 9752.0000n {dvdd} 10000.0000n {dvdd}
+ 10002.0000n 0 10250.0000n 0 10252.0000n {dvdd} 10500.0000n {dvdd} 10502.0000n 0 10750.0000n 0 10752.0000n {dvdd} 11000.0000n {dvdd}
+ 11002.0000n 0 11250.0000n 0 11252.0000n {dvdd} 11500.0000n {dvdd} 11502.0000n 0 11750.0000n 0 11752.0000n {dvdd} 12000.0000n {dvdd}
+ 12002.0000n 0 12250.0000n 0 12252.0000n {dvdd} 12500.0000n {dvdd} 12502.0000n 0 12750.0000n 0 12752.0000n {dvdd} 13000.0000n {dvdd}
+ 13002.0000n 0 13250.0000n 0 13252.0000n {dvdd} 13500.0000n {dvdd} 13502.0000n 0 13750.0000n 0 13752.0000n {dvdd} 14000.0000n {dvdd}
+ 14002.0000n 0 14250.0000n 0 14252.0000n {dvdd} 14500.0000n {dvdd} 14502.0000n 0 14750.0000n 0 14752.0000n {dvdd} 15000.0000n {dvdd}
+ 15002.0000n 0 15250.0000n 0 15252.0000n {dvdd} 15500.0000n {dvdd} 15502.0000n 0 15750.0000n 0 15752.0000n {dvdd} 16000.0000n {dvdd}
+ 16002.0000n 0 16250.0000n 0 16252.0000n {dvdd} 16500.0000n {dvdd} 16502.0000n 0 16750.0000n 0 16752.0000n {dvdd} 17000.0000n {dvdd}
+ 17002.0000n 0 17250.0000n 0 17252.0000n {dvdd} 17500.0000n {dvdd} 17502.0000n 0 17750.0000n 0 17752.0000n {dvdd} 18000.0000n {dvdd}
+ 18002.0000n 0 18250.0000n 0 18252.0000n {dvdd} 18500.0000n {dvdd} 18502.0000n 0 18750.0000n 0 18752.0000n {dvdd} 19000.0000n {dvdd}
+ 19002.0000n 0 19062.5000n 0 19064.5000n {dvdd} 19125.0000n {dvdd} 19127.0000n 0 19187.5000n 0 19189.5000n {dvdd} 19250.0000n {dvdd}
+ 19252.0000n 0 19312.5000n 0 19314.5000n {dvdd} 19375.0000n {dvdd} 19377.0000n 0 19437.5000n 0 19439.5000n {dvdd} 19500.0000n {dvdd}
+ 19502.0000n 0 19562.5000n 0 19564.5000n {dvdd} 19625.0000n {dvdd} 19627.0000n 0 19687.5000n 0 19689.5000n {dvdd} 19750.0000n {dvdd}
+ 19752.0000n 0 19812.5000n 0 19814.5000n {dvdd} 19875.0000n {dvdd} 19877.0000n 0 19937.5000n 0 19939.5000n {dvdd} 20000.0000n {dvdd}
+ 20002.0000n 0 20062.5000n 0 20064.5000n {dvdd} 20125.0000n {dvdd} 20127.0000n 0 20187.5000n 0 20189.5000n {dvdd} 20250.0000n {dvdd}
+ 20252.0000n 0 20312.5000n 0 20314.5000n {dvdd} 20375.0000n {dvdd} 20377.0000n 0 20437.5000n 0 20439.5000n {dvdd} 20500.0000n {dvdd}
+ 20502.0000n 0 20562.5000n 0 20564.5000n {dvdd} 20625.0000n {dvdd} 20627.0000n 0 20687.5000n 0 20689.5000n {dvdd} 20750.0000n {dvdd}
+ 20752.0000n 0 20812.5000n 0 20814.5000n {dvdd} 20875.0000n {dvdd} 20877.0000n 0 20937.5000n 0 20939.5000n {dvdd} 21000.0000n {dvdd}
+ 21002.0000n 0 21062.5000n 0 21064.5000n {dvdd} 21125.0000n {dvdd} 21127.0000n 0 21187.5000n 0 21189.5000n {dvdd} 21250.0000n {dvdd}
+ 21252.0000n 0 21312.5000n 0 21314.5000n {dvdd} 21375.0000n {dvdd} 21377.0000n 0 21437.5000n 0 21439.5000n {dvdd} 21500.0000n {dvdd}
+ 21502.0000n 0 21562.5000n 0 21564.5000n {dvdd} 21625.0000n {dvdd} 21627.0000n 0 21687.5000n 0 21689.5000n {dvdd} 21750.0000n {dvdd}
+ 21752.0000n 0 21812.5000n 0 21814.5000n {dvdd} 21875.0000n {dvdd} 21877.0000n 0 21937.5000n 0 21939.5000n {dvdd} 22000.0000n {dvdd}
+ 22002.0000n 0 22062.5000n 0 22064.5000n {dvdd} 22125.0000n {dvdd} 22127.0000n 0 22187.5000n 0 22189.5000n {dvdd} 22250.0000n {dvdd}
+ 22252.0000n 0 24687.5000n 0 24689.5000n {dvdd} 24750.0000n {dvdd} 24752.0000n 0 24812.5000n 0 24814.5000n {dvdd} 24875.0000n {dvdd}
+ 24877.0000n 0 24937.5000n 0 24939.5000n {dvdd} 25000.0000n {dvdd} 25002.0000n 0 25062.5000n 0 25064.5000n {dvdd} 25125.0000n {dvdd}
+ 25127.0000n 0 25187.5000n 0 25189.5000n {dvdd} 25250.0000n {dvdd} 25252.0000n 0 25312.5000n 0 25314.5000n {dvdd} 25375.0000n {dvdd}
+ 25377.0000n 0 25437.5000n 0 25439.5000n {dvdd} 25500.0000n {dvdd} 25502.0000n 0 25562.5000n 0 25564.5000n {dvdd} 25625.0000n {dvdd}
+ 25627.0000n 0 25687.5000n 0 25689.5000n {dvdd} 25750.0000n {dvdd} 25752.0000n 0 25812.5000n 0 25814.5000n {dvdd} 25875.0000n {dvdd}
+ 25877.0000n 0 25937.5000n 0 25939.5000n {dvdd} 26000.0000n {dvdd} 26002.0000n 0 26062.5000n 0 26064.5000n {dvdd} 26125.0000n {dvdd}
+ 26127.0000n 0 26187.5000n 0 26189.5000n {dvdd} 26250.0000n {dvdd} 26252.0000n 0 26312.5000n 0 26314.5000n {dvdd} 26375.0000n {dvdd}
+ 26377.0000n 0 26437.5000n 0 26439.5000n {dvdd} 26500.0000n {dvdd} 26502.0000n 0 26562.5000n 0 26564.5000n {dvdd} 26625.0000n {dvdd}
+ 26627.0000n 0 26687.5000n 0 26689.5000n {dvdd} 26750.0000n {dvdd} 26752.0000n 0 26812.5000n 0 26814.5000n {dvdd} 26875.0000n {dvdd}
+ 26877.0000n 0 26937.5000n 0 26939.5000n {dvdd} 27000.0000n {dvdd} 27002.0000n 0 27062.5000n 0 27064.5000n {dvdd} 27125.0000n {dvdd}
+ 27127.0000n 0 27187.5000n 0 27189.5000n {dvdd} 27250.0000n {dvdd} 27252.0000n 0 27312.5000n 0 27314.5000n {dvdd} 27375.0000n {dvdd}
+ 27377.0000n 0 27437.5000n 0 27439.5000n {dvdd} 27500.0000n {dvdd} 27502.0000n 0 27562.5000n 0 27564.5000n {dvdd} 27625.0000n {dvdd}
+ 27627.0000n 0 27687.5000n 0 27689.5000n {dvdd} 27750.0000n {dvdd} 27752.0000n 0 27812.5000n 0 27814.5000n {dvdd} 27875.0000n {dvdd}
+ 27877.0000n 0 27937.5000n 0 27939.5000n {dvdd} 28000.0000n {dvdd} 28002.0000n 0 30437.5000n 0 30439.5000n {dvdd} 30500.0000n {dvdd}
+ 30502.0000n 0 30562.5000n 0 30564.5000n {dvdd} 30625.0000n {dvdd} 30627.0000n 0 30687.5000n 0 30689.5000n {dvdd} 30750.0000n {dvdd}
+ 30752.0000n 0 30812.5000n 0 30814.5000n {dvdd} 30875.0000n {dvdd} 30877.0000n 0 30937.5000n 0 30939.5000n {dvdd} 31000.0000n {dvdd}
+ 31002.0000n 0 31062.5000n 0 31064.5000n {dvdd} 31125.0000n {dvdd} 31127.0000n 0 31187.5000n 0 31189.5000n {dvdd} 31250.0000n {dvdd}
+ 31252.0000n 0 31312.5000n 0 31314.5000n {dvdd} 31375.0000n {dvdd} 31377.0000n 0 31437.5000n 0 31439.5000n {dvdd} 31500.0000n {dvdd}
+ 31502.0000n 0 31562.5000n 0 31564.5000n {dvdd} 31625.0000n {dvdd} 31627.0000n 0 31687.5000n 0 31689.5000n {dvdd} 31750.0000n {dvdd}
+ 31752.0000n 0 31812.5000n 0 31814.5000n {dvdd} 31875.0000n {dvdd} 31877.0000n 0 31937.5000n 0 31939.5000n {dvdd} 32000.0000n {dvdd}
+ 32002.0000n 0 32062.5000n 0 32064.5000n {dvdd} 32125.0000n {dvdd} 32127.0000n 0 32187.5000n 0 32189.5000n {dvdd} 32250.0000n {dvdd}
+ 32252.0000n 0 32312.5000n 0 32314.5000n {dvdd} 32375.0000n {dvdd} 32377.0000n 0 32437.5000n 0 32439.5000n {dvdd} 32500.0000n {dvdd}
+ 32502.0000n 0 32562.5000n 0 32564.5000n {dvdd} 32625.0000n {dvdd} 32627.0000n 0 32687.5000n 0 32689.5000n {dvdd} 32750.0000n {dvdd}
+ 32752.0000n 0 32812.5000n 0 32814.5000n {dvdd} 32875.0000n {dvdd} 32877.0000n 0 32937.5000n 0 32939.5000n {dvdd} 33000.0000n {dvdd}
+ 33002.0000n 0 33062.5000n 0 33064.5000n {dvdd} 33125.0000n {dvdd} 33127.0000n 0 33187.5000n 0 33189.5000n {dvdd} 33250.0000n {dvdd}
+ 33252.0000n 0 33312.5000n 0 33314.5000n {dvdd} 33375.0000n {dvdd} 33377.0000n 0 33437.5000n 0 33439.5000n {dvdd} 33500.0000n {dvdd}
+ 33502.0000n 0 33562.5000n 0 33564.5000n {dvdd} 33625.0000n {dvdd} 33627.0000n 0 33687.5000n 0 33689.5000n {dvdd} 33750.0000n {dvdd}
+ 33752.0000n 0 36187.5000n 0 36189.5000n {dvdd} 36250.0000n {dvdd} 36252.0000n 0 36312.5000n 0 36314.5000n {dvdd} 36375.0000n {dvdd}
+ 36377.0000n 0 36437.5000n 0 36439.5000n {dvdd} 36500.0000n {dvdd} 36502.0000n 0 36562.5000n 0 36564.5000n {dvdd} 36625.0000n {dvdd}
+ 36627.0000n 0 36687.5000n 0 36689.5000n {dvdd} 36750.0000n {dvdd} 36752.0000n 0 36812.5000n 0 36814.5000n {dvdd} 36875.0000n {dvdd}
+ 36877.0000n 0 36937.5000n 0 36939.5000n {dvdd} 37000.0000n {dvdd} 37002.0000n 0 37062.5000n 0 37064.5000n {dvdd} 37125.0000n {dvdd}
+ 37127.0000n 0 37187.5000n 0 37189.5000n {dvdd} 37250.0000n {dvdd} 37252.0000n 0 37312.5000n 0 37314.5000n {dvdd} 37375.0000n {dvdd}
+ 37377.0000n 0 37437.5000n 0 37439.5000n {dvdd} 37500.0000n {dvdd} 37502.0000n 0 37562.5000n 0 37564.5000n {dvdd} 37625.0000n {dvdd}
+ 37627.0000n 0 37687.5000n 0 37689.5000n {dvdd} 37750.0000n {dvdd} 37752.0000n 0 37812.5000n 0 37814.5000n {dvdd} 37875.0000n {dvdd}
+ 37877.0000n 0 37937.5000n 0 37939.5000n {dvdd} 38000.0000n {dvdd} 38002.0000n 0 38062.5000n 0 38064.5000n {dvdd} 38125.0000n {dvdd}
+ 38127.0000n 0 38187.5000n 0 38189.5000n {dvdd} 38250.0000n {dvdd} 38252.0000n 0 38312.5000n 0 38314.5000n {dvdd} 38375.0000n {dvdd}
+ 38377.0000n 0 38437.5000n 0 38439.5000n {dvdd} 38500.0000n {dvdd} 38502.0000n 0 38562.5000n 0 38564.5000n {dvdd} 38625.0000n {dvdd}
+ 38627.0000n 0 38687.5000n 0 38689.5000n {dvdd} 38750.0000n {dvdd} 38752.0000n 0 38812.5000n 0 38814.5000n {dvdd} 38875.0000n {dvdd}
+ 38877.0000n 0 38937.5000n 0 38939.5000n {dvdd} 39000.0000n {dvdd} 39002.0000n 0 39062.5000n 0 39064.5000n {dvdd} 39125.0000n {dvdd}
+ 39127.0000n 0 39187.5000n 0 39189.5000n {dvdd} 39250.0000n {dvdd} 39252.0000n 0 39312.5000n 0 39314.5000n {dvdd} 39375.0000n {dvdd}
+ 39377.0000n 0 39437.5000n 0 39439.5000n {dvdd} 39500.0000n {dvdd} 39502.0000n 0 41937.5000n 0 41939.5000n {dvdd} 42000.0000n {dvdd}
+ 42002.0000n 0 42062.5000n 0 42064.5000n {dvdd} 42125.0000n {dvdd} 42127.0000n 0 42187.5000n 0 42189.5000n {dvdd} 42250.0000n {dvdd}
+ 42252.0000n 0 42312.5000n 0 42314.5000n {dvdd} 42375.0000n {dvdd} 42377.0000n 0 42437.5000n 0 42439.5000n {dvdd} 42500.0000n {dvdd}
+ 42502.0000n 0 42562.5000n 0 42564.5000n {dvdd} 42625.0000n {dvdd} 42627.0000n 0 42687.5000n 0 42689.5000n {dvdd} 42750.0000n {dvdd}
+ 42752.0000n 0 42812.5000n 0 42814.5000n {dvdd} 42875.0000n {dvdd} 42877.0000n 0 42937.5000n 0 42939.5000n {dvdd} 43000.0000n {dvdd}
+ 43002.0000n 0 43062.5000n 0 43064.5000n {dvdd} 43125.0000n {dvdd} 43127.0000n 0 43187.5000n 0 43189.5000n {dvdd} 43250.0000n {dvdd}
+ 43252.0000n 0 43312.5000n 0 43314.5000n {dvdd} 43375.0000n {dvdd} 43377.0000n 0 43437.5000n 0 43439.5000n {dvdd} 43500.0000n {dvdd}
+ 43502.0000n 0 43562.5000n 0 43564.5000n {dvdd} 43625.0000n {dvdd} 43627.0000n 0 43687.5000n 0 43689.5000n {dvdd} 43750.0000n {dvdd}
+ 43752.0000n 0 43812.5000n 0 43814.5000n {dvdd} 43875.0000n {dvdd} 43877.0000n 0 43937.5000n 0 43939.5000n {dvdd} 44000.0000n {dvdd}
+ 44002.0000n 0 44062.5000n 0 44064.5000n {dvdd} 44125.0000n {dvdd} 44127.0000n 0 44187.5000n 0 44189.5000n {dvdd} 44250.0000n {dvdd}
+ 44252.0000n 0 44312.5000n 0 44314.5000n {dvdd} 44375.0000n {dvdd} 44377.0000n 0 44437.5000n 0 44439.5000n {dvdd} 44500.0000n {dvdd}
+ 44502.0000n 0 44562.5000n 0 44564.5000n {dvdd} 44625.0000n {dvdd} 44627.0000n 0 44687.5000n 0 44689.5000n {dvdd} 44750.0000n {dvdd}
+ 44752.0000n 0 44812.5000n 0 44814.5000n {dvdd} 44875.0000n {dvdd} 44877.0000n 0 44937.5000n 0 44939.5000n {dvdd} 45000.0000n {dvdd}
+ 45002.0000n 0 45062.5000n 0 45064.5000n {dvdd} 45125.0000n {dvdd} 45127.0000n 0 45187.5000n 0 45189.5000n {dvdd} 45250.0000n {dvdd}
+ 45252.0000n 0 47687.5000n 0 47689.5000n {dvdd} 47750.0000n {dvdd} 47752.0000n 0 47812.5000n 0 47814.5000n {dvdd} 47875.0000n {dvdd}
+ 47877.0000n 0 47937.5000n 0 47939.5000n {dvdd} 48000.0000n {dvdd} 48002.0000n 0)
Vrst rst_n_source 0 pwl(0.0000n 0 2000.0000n 0 2002.0000n {dvdd})
Vstart start_source 0 pwl(0.0000n 0 19125.0000n 0 19127.0000n {dvdd} 19250.0000n {dvdd} 19252.0000n 0 24875.0000n 0 24877.0000n {dvdd} 25000.0000n {dvdd}
+ 25002.0000n 0 30625.0000n 0 30627.0000n {dvdd} 30750.0000n {dvdd} 30752.0000n 0 36375.0000n 0 36377.0000n {dvdd} 36500.0000n {dvdd}
+ 36502.0000n 0 42125.0000n 0 42127.0000n {dvdd} 42250.0000n {dvdd} 42252.0000n 0)
Vdin din_source 0 pwl(0.0000n 0 26750.0000n 0 26752.0000n {dvdd} 27250.0000n {dvdd} 27252.0000n 0 33000.0000n 0 33002.0000n {dvdd} 36750.0000n {dvdd}
+ 36752.0000n 0 38250.0000n 0 38252.0000n {dvdd})

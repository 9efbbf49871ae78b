* Stimulus of the channel_2mhz bench, written by scripts/stimulus.py from scripts/schedule.py; do not edit
.param vl_level=1.3 vh_level=1.9
.csparam tstop=1.024500e-04
.csparam tmax=2.000000e-08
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
+ 19002.0000n 0 19250.0000n 0 19252.0000n {dvdd} 19500.0000n {dvdd} 19502.0000n 0 19750.0000n 0 19752.0000n {dvdd} 20000.0000n {dvdd}
+ 20002.0000n 0 20250.0000n 0 20252.0000n {dvdd} 20500.0000n {dvdd} 20502.0000n 0 20750.0000n 0 20752.0000n {dvdd} 21000.0000n {dvdd}
+ 21002.0000n 0 21250.0000n 0 21252.0000n {dvdd} 21500.0000n {dvdd} 21502.0000n 0 21750.0000n 0 21752.0000n {dvdd} 22000.0000n {dvdd}
+ 22002.0000n 0 22250.0000n 0 22252.0000n {dvdd} 22500.0000n {dvdd} 22502.0000n 0 22750.0000n 0 22752.0000n {dvdd} 23000.0000n {dvdd}
+ 23002.0000n 0 23250.0000n 0 23252.0000n {dvdd} 23500.0000n {dvdd} 23502.0000n 0 23750.0000n 0 23752.0000n {dvdd} 24000.0000n {dvdd}
+ 24002.0000n 0 24250.0000n 0 24252.0000n {dvdd} 24500.0000n {dvdd} 24502.0000n 0 24750.0000n 0 24752.0000n {dvdd} 25000.0000n {dvdd}
+ 25002.0000n 0 25250.0000n 0 25252.0000n {dvdd} 25500.0000n {dvdd} 25502.0000n 0 25750.0000n 0 25752.0000n {dvdd} 26000.0000n {dvdd}
+ 26002.0000n 0 26250.0000n 0 26252.0000n {dvdd} 26500.0000n {dvdd} 26502.0000n 0 26750.0000n 0 26752.0000n {dvdd} 27000.0000n {dvdd}
+ 27002.0000n 0 27250.0000n 0 27252.0000n {dvdd} 27500.0000n {dvdd} 27502.0000n 0 27750.0000n 0 27752.0000n {dvdd} 28000.0000n {dvdd}
+ 28002.0000n 0 28250.0000n 0 28252.0000n {dvdd} 28500.0000n {dvdd} 28502.0000n 0 28750.0000n 0 28752.0000n {dvdd} 29000.0000n {dvdd}
+ 29002.0000n 0 29250.0000n 0 29252.0000n {dvdd} 29500.0000n {dvdd} 29502.0000n 0 29750.0000n 0 29752.0000n {dvdd} 30000.0000n {dvdd}
+ 30002.0000n 0 30250.0000n 0 30252.0000n {dvdd} 30500.0000n {dvdd} 30502.0000n 0 30750.0000n 0 30752.0000n {dvdd} 31000.0000n {dvdd}
+ 31002.0000n 0 31250.0000n 0 31252.0000n {dvdd} 31500.0000n {dvdd} 31502.0000n 0 31750.0000n 0 31752.0000n {dvdd} 32000.0000n {dvdd}
+ 32002.0000n 0 32250.0000n 0 32252.0000n {dvdd} 32500.0000n {dvdd} 32502.0000n 0 32750.0000n 0 32752.0000n {dvdd} 33000.0000n {dvdd}
+ 33002.0000n 0 33250.0000n 0 33252.0000n {dvdd} 33500.0000n {dvdd} 33502.0000n 0 33750.0000n 0 33752.0000n {dvdd} 34000.0000n {dvdd}
+ 34002.0000n 0 34250.0000n 0 34252.0000n {dvdd} 34500.0000n {dvdd} 34502.0000n 0 34750.0000n 0 34752.0000n {dvdd} 35000.0000n {dvdd}
+ 35002.0000n 0 35250.0000n 0 35252.0000n {dvdd} 35500.0000n {dvdd} 35502.0000n 0 35750.0000n 0 35752.0000n {dvdd} 36000.0000n {dvdd}
+ 36002.0000n 0 36250.0000n 0 36252.0000n {dvdd} 36500.0000n {dvdd} 36502.0000n 0 36750.0000n 0 36752.0000n {dvdd} 37000.0000n {dvdd}
+ 37002.0000n 0 37250.0000n 0 37252.0000n {dvdd} 37500.0000n {dvdd} 37502.0000n 0 37750.0000n 0 37752.0000n {dvdd} 38000.0000n {dvdd}
+ 38002.0000n 0 38250.0000n 0 38252.0000n {dvdd} 38500.0000n {dvdd} 38502.0000n 0 38750.0000n 0 38752.0000n {dvdd} 39000.0000n {dvdd}
+ 39002.0000n 0 39250.0000n 0 39252.0000n {dvdd} 39500.0000n {dvdd} 39502.0000n 0 39750.0000n 0 39752.0000n {dvdd} 40000.0000n {dvdd}
+ 40002.0000n 0 40250.0000n 0 40252.0000n {dvdd} 40500.0000n {dvdd} 40502.0000n 0 40750.0000n 0 40752.0000n {dvdd} 41000.0000n {dvdd}
+ 41002.0000n 0 41250.0000n 0 41252.0000n {dvdd} 41500.0000n {dvdd} 41502.0000n 0 41750.0000n 0 41752.0000n {dvdd} 42000.0000n {dvdd}
+ 42002.0000n 0 42250.0000n 0 42252.0000n {dvdd} 42500.0000n {dvdd} 42502.0000n 0 42750.0000n 0 42752.0000n {dvdd} 43000.0000n {dvdd}
+ 43002.0000n 0 43250.0000n 0 43252.0000n {dvdd} 43500.0000n {dvdd} 43502.0000n 0 43750.0000n 0 43752.0000n {dvdd} 44000.0000n {dvdd}
+ 44002.0000n 0 44250.0000n 0 44252.0000n {dvdd} 44500.0000n {dvdd} 44502.0000n 0 44750.0000n 0 44752.0000n {dvdd} 45000.0000n {dvdd}
+ 45002.0000n 0 45250.0000n 0 45252.0000n {dvdd} 45500.0000n {dvdd} 45502.0000n 0 45750.0000n 0 45752.0000n {dvdd} 46000.0000n {dvdd}
+ 46002.0000n 0 46250.0000n 0 46252.0000n {dvdd} 46500.0000n {dvdd} 46502.0000n 0 46750.0000n 0 46752.0000n {dvdd} 47000.0000n {dvdd}
+ 47002.0000n 0 47250.0000n 0 47252.0000n {dvdd} 47500.0000n {dvdd} 47502.0000n 0 47750.0000n 0 47752.0000n {dvdd} 48000.0000n {dvdd}
+ 48002.0000n 0 48250.0000n 0 48252.0000n {dvdd} 48500.0000n {dvdd} 48502.0000n 0 48750.0000n 0 48752.0000n {dvdd} 49000.0000n {dvdd}
+ 49002.0000n 0 49250.0000n 0 49252.0000n {dvdd} 49500.0000n {dvdd} 49502.0000n 0 49750.0000n 0 49752.0000n {dvdd} 50000.0000n {dvdd}
+ 50002.0000n 0 50250.0000n 0 50252.0000n {dvdd} 50500.0000n {dvdd} 50502.0000n 0 50750.0000n 0 50752.0000n {dvdd} 51000.0000n {dvdd}
+ 51002.0000n 0 51250.0000n 0 51252.0000n {dvdd} 51500.0000n {dvdd} 51502.0000n 0 51750.0000n 0 51752.0000n {dvdd} 52000.0000n {dvdd}
+ 52002.0000n 0 52250.0000n 0 52252.0000n {dvdd} 52500.0000n {dvdd} 52502.0000n 0 52750.0000n 0 52752.0000n {dvdd} 53000.0000n {dvdd}
+ 53002.0000n 0 53250.0000n 0 53252.0000n {dvdd} 53500.0000n {dvdd} 53502.0000n 0 53750.0000n 0 53752.0000n {dvdd} 54000.0000n {dvdd}
+ 54002.0000n 0 54250.0000n 0 54252.0000n {dvdd} 54500.0000n {dvdd} 54502.0000n 0 54750.0000n 0 54752.0000n {dvdd} 55000.0000n {dvdd}
+ 55002.0000n 0 55250.0000n 0 55252.0000n {dvdd} 55500.0000n {dvdd} 55502.0000n 0 55750.0000n 0 55752.0000n {dvdd} 56000.0000n {dvdd}
+ 56002.0000n 0 56250.0000n 0 56252.0000n {dvdd} 56500.0000n {dvdd} 56502.0000n 0 56750.0000n 0 56752.0000n {dvdd} 57000.0000n {dvdd}
+ 57002.0000n 0 57250.0000n 0 57252.0000n {dvdd} 57500.0000n {dvdd} 57502.0000n 0 57750.0000n 0 57752.0000n {dvdd} 58000.0000n {dvdd}
+ 58002.0000n 0 58250.0000n 0 58252.0000n {dvdd} 58500.0000n {dvdd} 58502.0000n 0 58750.0000n 0 58752.0000n {dvdd} 59000.0000n {dvdd}
+ 59002.0000n 0 59250.0000n 0 59252.0000n {dvdd} 59500.0000n {dvdd} 59502.0000n 0 59750.0000n 0 59752.0000n {dvdd} 60000.0000n {dvdd}
+ 60002.0000n 0 60250.0000n 0 60252.0000n {dvdd} 60500.0000n {dvdd} 60502.0000n 0 60750.0000n 0 60752.0000n {dvdd} 61000.0000n {dvdd}
+ 61002.0000n 0 61250.0000n 0 61252.0000n {dvdd} 61500.0000n {dvdd} 61502.0000n 0 61750.0000n 0 61752.0000n {dvdd} 62000.0000n {dvdd}
+ 62002.0000n 0 62250.0000n 0 62252.0000n {dvdd} 62500.0000n {dvdd} 62502.0000n 0 62750.0000n 0 62752.0000n {dvdd} 63000.0000n {dvdd}
+ 63002.0000n 0 63250.0000n 0 63252.0000n {dvdd} 63500.0000n {dvdd} 63502.0000n 0 63750.0000n 0 63752.0000n {dvdd} 64000.0000n {dvdd}
+ 64002.0000n 0 64250.0000n 0 64252.0000n {dvdd} 64500.0000n {dvdd} 64502.0000n 0 64750.0000n 0 64752.0000n {dvdd} 65000.0000n {dvdd}
+ 65002.0000n 0 65250.0000n 0 65252.0000n {dvdd} 65500.0000n {dvdd} 65502.0000n 0 65750.0000n 0 65752.0000n {dvdd} 66000.0000n {dvdd}
+ 66002.0000n 0 66250.0000n 0 66252.0000n {dvdd} 66500.0000n {dvdd} 66502.0000n 0 66750.0000n 0 66752.0000n {dvdd} 67000.0000n {dvdd}
+ 67002.0000n 0 67250.0000n 0 67252.0000n {dvdd} 67500.0000n {dvdd} 67502.0000n 0 67750.0000n 0 67752.0000n {dvdd} 68000.0000n {dvdd}
+ 68002.0000n 0 68250.0000n 0 68252.0000n {dvdd} 68500.0000n {dvdd} 68502.0000n 0 68750.0000n 0 68752.0000n {dvdd} 69000.0000n {dvdd}
+ 69002.0000n 0 69250.0000n 0 69252.0000n {dvdd} 69500.0000n {dvdd} 69502.0000n 0 69750.0000n 0 69752.0000n {dvdd} 70000.0000n {dvdd}
+ 70002.0000n 0 70250.0000n 0 70252.0000n {dvdd} 70500.0000n {dvdd} 70502.0000n 0 70750.0000n 0 70752.0000n {dvdd} 71000.0000n {dvdd}
+ 71002.0000n 0 71250.0000n 0 71252.0000n {dvdd} 71500.0000n {dvdd} 71502.0000n 0 71750.0000n 0 71752.0000n {dvdd} 72000.0000n {dvdd}
+ 72002.0000n 0 72250.0000n 0 72252.0000n {dvdd} 72500.0000n {dvdd} 72502.0000n 0 72750.0000n 0 72752.0000n {dvdd} 73000.0000n {dvdd}
+ 73002.0000n 0 73250.0000n 0 73252.0000n {dvdd} 73500.0000n {dvdd} 73502.0000n 0 73750.0000n 0 73752.0000n {dvdd} 74000.0000n {dvdd}
+ 74002.0000n 0 74250.0000n 0 74252.0000n {dvdd} 74500.0000n {dvdd} 74502.0000n 0 74750.0000n 0 74752.0000n {dvdd} 75000.0000n {dvdd}
+ 75002.0000n 0 75250.0000n 0 75252.0000n {dvdd} 75500.0000n {dvdd} 75502.0000n 0 75750.0000n 0 75752.0000n {dvdd} 76000.0000n {dvdd}
+ 76002.0000n 0 76250.0000n 0 76252.0000n {dvdd} 76500.0000n {dvdd} 76502.0000n 0 76750.0000n 0 76752.0000n {dvdd} 77000.0000n {dvdd}
+ 77002.0000n 0 77250.0000n 0 77252.0000n {dvdd} 77500.0000n {dvdd} 77502.0000n 0 77750.0000n 0 77752.0000n {dvdd} 78000.0000n {dvdd}
+ 78002.0000n 0 78250.0000n 0 78252.0000n {dvdd} 78500.0000n {dvdd} 78502.0000n 0 78750.0000n 0 78752.0000n {dvdd} 79000.0000n {dvdd}
+ 79002.0000n 0 79250.0000n 0 79252.0000n {dvdd} 79500.0000n {dvdd} 79502.0000n 0 79750.0000n 0 79752.0000n {dvdd} 80000.0000n {dvdd}
+ 80002.0000n 0 80250.0000n 0 80252.0000n {dvdd} 80500.0000n {dvdd} 80502.0000n 0 80750.0000n 0 80752.0000n {dvdd} 81000.0000n {dvdd}
+ 81002.0000n 0 81250.0000n 0 81252.0000n {dvdd} 81500.0000n {dvdd} 81502.0000n 0 81750.0000n 0 81752.0000n {dvdd} 82000.0000n {dvdd}
+ 82002.0000n 0 82250.0000n 0 82252.0000n {dvdd} 82500.0000n {dvdd} 82502.0000n 0 82750.0000n 0 82752.0000n {dvdd} 83000.0000n {dvdd}
+ 83002.0000n 0 83250.0000n 0 83252.0000n {dvdd} 83500.0000n {dvdd} 83502.0000n 0 83750.0000n 0 83752.0000n {dvdd} 84000.0000n {dvdd}
+ 84002.0000n 0 84250.0000n 0 84252.0000n {dvdd} 84500.0000n {dvdd} 84502.0000n 0 84750.0000n 0 84752.0000n {dvdd} 85000.0000n {dvdd}
+ 85002.0000n 0 85250.0000n 0 85252.0000n {dvdd} 85500.0000n {dvdd} 85502.0000n 0 85750.0000n 0 85752.0000n {dvdd} 86000.0000n {dvdd}
+ 86002.0000n 0 86250.0000n 0 86252.0000n {dvdd} 86500.0000n {dvdd} 86502.0000n 0 86750.0000n 0 86752.0000n {dvdd} 87000.0000n {dvdd}
+ 87002.0000n 0 87250.0000n 0 87252.0000n {dvdd} 87500.0000n {dvdd} 87502.0000n 0 87750.0000n 0 87752.0000n {dvdd} 88000.0000n {dvdd}
+ 88002.0000n 0 88250.0000n 0 88252.0000n {dvdd} 88500.0000n {dvdd} 88502.0000n 0 88750.0000n 0 88752.0000n {dvdd} 89000.0000n {dvdd}
+ 89002.0000n 0 89250.0000n 0 89252.0000n {dvdd} 89500.0000n {dvdd} 89502.0000n 0 89750.0000n 0 89752.0000n {dvdd} 90000.0000n {dvdd}
+ 90002.0000n 0 90250.0000n 0 90252.0000n {dvdd} 90500.0000n {dvdd} 90502.0000n 0 90750.0000n 0 90752.0000n {dvdd} 91000.0000n {dvdd}
+ 91002.0000n 0 91250.0000n 0 91252.0000n {dvdd} 91500.0000n {dvdd} 91502.0000n 0 91750.0000n 0 91752.0000n {dvdd} 92000.0000n {dvdd}
+ 92002.0000n 0 92250.0000n 0 92252.0000n {dvdd} 92500.0000n {dvdd} 92502.0000n 0 92750.0000n 0 92752.0000n {dvdd} 93000.0000n {dvdd}
+ 93002.0000n 0 93250.0000n 0 93252.0000n {dvdd} 93500.0000n {dvdd} 93502.0000n 0 93750.0000n 0 93752.0000n {dvdd} 94000.0000n {dvdd}
+ 94002.0000n 0 94250.0000n 0 94252.0000n {dvdd} 94500.0000n {dvdd} 94502.0000n 0 94750.0000n 0 94752.0000n {dvdd} 95000.0000n {dvdd}
+ 95002.0000n 0 95250.0000n 0 95252.0000n {dvdd} 95500.0000n {dvdd} 95502.0000n 0 95750.0000n 0 95752.0000n {dvdd} 96000.0000n {dvdd}
+ 96002.0000n 0 96250.0000n 0 96252.0000n {dvdd} 96500.0000n {dvdd} 96502.0000n 0 96750.0000n 0 96752.0000n {dvdd} 97000.0000n {dvdd}
+ 97002.0000n 0 97250.0000n 0 97252.0000n {dvdd} 97500.0000n {dvdd} 97502.0000n 0 97750.0000n 0 97752.0000n {dvdd} 98000.0000n {dvdd}
+ 98002.0000n 0 98250.0000n 0 98252.0000n {dvdd} 98500.0000n {dvdd} 98502.0000n 0 98750.0000n 0 98752.0000n {dvdd} 99000.0000n {dvdd}
+ 99002.0000n 0 99250.0000n 0 99252.0000n {dvdd} 99500.0000n {dvdd} 99502.0000n 0 99750.0000n 0 99752.0000n {dvdd} 100000.0000n {dvdd}
+ 100002.0000n 0 100250.0000n 0 100252.0000n {dvdd} 100500.0000n {dvdd} 100502.0000n 0 100750.0000n 0 100752.0000n {dvdd} 101000.0000n {dvdd}
+ 101002.0000n 0 101250.0000n 0 101252.0000n {dvdd} 101500.0000n {dvdd} 101502.0000n 0 101750.0000n 0 101752.0000n {dvdd} 102000.0000n {dvdd}
+ 102002.0000n 0 102250.0000n 0 102252.0000n {dvdd} 102500.0000n {dvdd} 102502.0000n 0)
Vrst rst_n_source 0 pwl(0.0000n 0 2000.0000n 0 2002.0000n {dvdd})
Vstart start_source 0 pwl(0.0000n 0 19500.0000n 0 19502.0000n {dvdd} 20000.0000n {dvdd} 20002.0000n 0 42500.0000n 0 42502.0000n {dvdd} 43000.0000n {dvdd}
+ 43002.0000n 0 65500.0000n 0 65502.0000n {dvdd} 66000.0000n {dvdd} 66002.0000n 0 88500.0000n 0 88502.0000n {dvdd} 89000.0000n {dvdd}
+ 89002.0000n 0)
Vdin din_source 0 pwl(0.0000n 0 44000.0000n 0 44002.0000n {dvdd} 67000.0000n {dvdd} 67002.0000n 0 98000.0000n 0 98002.0000n {dvdd})

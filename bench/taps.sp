gotsag flash latch trip points against the ladder taps after a long idle and 20 ns after a strobe, one mismatch sample a run

vsupply supply 0 {vdd}
rsupply supply vin 1
vss vss 0 0
vrefsource refsource 0 1.40
rref refsource vref 100

* error latch clock held low, it is not under test
vclock clocksource 0 0
rclock clocksource clkin 50
xbclk clkin vss vss vin vin clk sky130_fd_sc_hd__clkbuf_4

* strobe edges on the quantizer's uds input, apart from the detector, which stays tripped below 25 mV
* each level is held 1 us without a strobe, then strobed twice 20 ns apart; fire rises at the strobe's start,
* q0..q6 and ready are read 6 ns later, qclr is high from 7 to 11 ns and fire falls at 8.8 ns
* vout steps from 21 to 77 mV below VREF in 1 mV steps, 10 mV past the end taps
* the sources are written by bench/taps_staircase.py staircase
vfire firesource 0 pwl(0 0 1020n 0 1020.2n {vdd} 1028.8n {vdd} 1029n 0 1040n 0
+ 1040.2n {vdd} 1048.8n {vdd} 1049n 0 2060n 0 2060.2n {vdd} 2068.8n {vdd}
+ 2069n 0 2080n 0 2080.2n {vdd} 2088.8n {vdd} 2089n 0 3100n 0
+ 3100.2n {vdd} 3108.8n {vdd} 3109n 0 3120n 0 3120.2n {vdd} 3128.8n {vdd}
+ 3129n 0 4140n 0 4140.2n {vdd} 4148.8n {vdd} 4149n 0 4160n 0
+ 4160.2n {vdd} 4168.8n {vdd} 4169n 0 5180n 0 5180.2n {vdd} 5188.8n {vdd}
+ 5189n 0 5200n 0 5200.2n {vdd} 5208.8n {vdd} 5209n 0 6220n 0
+ 6220.2n {vdd} 6228.8n {vdd} 6229n 0 6240n 0 6240.2n {vdd} 6248.8n {vdd}
+ 6249n 0 7260n 0 7260.2n {vdd} 7268.8n {vdd} 7269n 0 7280n 0
+ 7280.2n {vdd} 7288.8n {vdd} 7289n 0 8300n 0 8300.2n {vdd} 8308.8n {vdd}
+ 8309n 0 8320n 0 8320.2n {vdd} 8328.8n {vdd} 8329n 0 9340n 0
+ 9340.2n {vdd} 9348.8n {vdd} 9349n 0 9360n 0 9360.2n {vdd} 9368.8n {vdd}
+ 9369n 0 10380n 0 10380.2n {vdd} 10388.8n {vdd} 10389n 0 10400n 0
+ 10400.2n {vdd} 10408.8n {vdd} 10409n 0 11420n 0 11420.2n {vdd} 11428.8n {vdd}
+ 11429n 0 11440n 0 11440.2n {vdd} 11448.8n {vdd} 11449n 0 12460n 0
+ 12460.2n {vdd} 12468.8n {vdd} 12469n 0 12480n 0 12480.2n {vdd} 12488.8n {vdd}
+ 12489n 0 13500n 0 13500.2n {vdd} 13508.8n {vdd} 13509n 0 13520n 0
+ 13520.2n {vdd} 13528.8n {vdd} 13529n 0 14540n 0 14540.2n {vdd} 14548.8n {vdd}
+ 14549n 0 14560n 0 14560.2n {vdd} 14568.8n {vdd} 14569n 0 15580n 0
+ 15580.2n {vdd} 15588.8n {vdd} 15589n 0 15600n 0 15600.2n {vdd} 15608.8n {vdd}
+ 15609n 0 16620n 0 16620.2n {vdd} 16628.8n {vdd} 16629n 0 16640n 0
+ 16640.2n {vdd} 16648.8n {vdd} 16649n 0 17660n 0 17660.2n {vdd} 17668.8n {vdd}
+ 17669n 0 17680n 0 17680.2n {vdd} 17688.8n {vdd} 17689n 0 18700n 0
+ 18700.2n {vdd} 18708.8n {vdd} 18709n 0 18720n 0 18720.2n {vdd} 18728.8n {vdd}
+ 18729n 0 19740n 0 19740.2n {vdd} 19748.8n {vdd} 19749n 0 19760n 0
+ 19760.2n {vdd} 19768.8n {vdd} 19769n 0 20780n 0 20780.2n {vdd} 20788.8n {vdd}
+ 20789n 0 20800n 0 20800.2n {vdd} 20808.8n {vdd} 20809n 0 21820n 0
+ 21820.2n {vdd} 21828.8n {vdd} 21829n 0 21840n 0 21840.2n {vdd} 21848.8n {vdd}
+ 21849n 0 22860n 0 22860.2n {vdd} 22868.8n {vdd} 22869n 0 22880n 0
+ 22880.2n {vdd} 22888.8n {vdd} 22889n 0 23900n 0 23900.2n {vdd} 23908.8n {vdd}
+ 23909n 0 23920n 0 23920.2n {vdd} 23928.8n {vdd} 23929n 0 24940n 0
+ 24940.2n {vdd} 24948.8n {vdd} 24949n 0 24960n 0 24960.2n {vdd} 24968.8n {vdd}
+ 24969n 0 25980n 0 25980.2n {vdd} 25988.8n {vdd} 25989n 0 26000n 0
+ 26000.2n {vdd} 26008.8n {vdd} 26009n 0 27020n 0 27020.2n {vdd} 27028.8n {vdd}
+ 27029n 0 27040n 0 27040.2n {vdd} 27048.8n {vdd} 27049n 0 28060n 0
+ 28060.2n {vdd} 28068.8n {vdd} 28069n 0 28080n 0 28080.2n {vdd} 28088.8n {vdd}
+ 28089n 0 29100n 0 29100.2n {vdd} 29108.8n {vdd} 29109n 0 29120n 0
+ 29120.2n {vdd} 29128.8n {vdd} 29129n 0 30140n 0 30140.2n {vdd} 30148.8n {vdd}
+ 30149n 0 30160n 0 30160.2n {vdd} 30168.8n {vdd} 30169n 0 31180n 0
+ 31180.2n {vdd} 31188.8n {vdd} 31189n 0 31200n 0 31200.2n {vdd} 31208.8n {vdd}
+ 31209n 0 32220n 0 32220.2n {vdd} 32228.8n {vdd} 32229n 0 32240n 0
+ 32240.2n {vdd} 32248.8n {vdd} 32249n 0 33260n 0 33260.2n {vdd} 33268.8n {vdd}
+ 33269n 0 33280n 0 33280.2n {vdd} 33288.8n {vdd} 33289n 0 34300n 0
+ 34300.2n {vdd} 34308.8n {vdd} 34309n 0 34320n 0 34320.2n {vdd} 34328.8n {vdd}
+ 34329n 0 35340n 0 35340.2n {vdd} 35348.8n {vdd} 35349n 0 35360n 0
+ 35360.2n {vdd} 35368.8n {vdd} 35369n 0 36380n 0 36380.2n {vdd} 36388.8n {vdd}
+ 36389n 0 36400n 0 36400.2n {vdd} 36408.8n {vdd} 36409n 0 37420n 0
+ 37420.2n {vdd} 37428.8n {vdd} 37429n 0 37440n 0 37440.2n {vdd} 37448.8n {vdd}
+ 37449n 0 38460n 0 38460.2n {vdd} 38468.8n {vdd} 38469n 0 38480n 0
+ 38480.2n {vdd} 38488.8n {vdd} 38489n 0 39500n 0 39500.2n {vdd} 39508.8n {vdd}
+ 39509n 0 39520n 0 39520.2n {vdd} 39528.8n {vdd} 39529n 0 40540n 0
+ 40540.2n {vdd} 40548.8n {vdd} 40549n 0 40560n 0 40560.2n {vdd} 40568.8n {vdd}
+ 40569n 0 41580n 0 41580.2n {vdd} 41588.8n {vdd} 41589n 0 41600n 0
+ 41600.2n {vdd} 41608.8n {vdd} 41609n 0 42620n 0 42620.2n {vdd} 42628.8n {vdd}
+ 42629n 0 42640n 0 42640.2n {vdd} 42648.8n {vdd} 42649n 0 43660n 0
+ 43660.2n {vdd} 43668.8n {vdd} 43669n 0 43680n 0 43680.2n {vdd} 43688.8n {vdd}
+ 43689n 0 44700n 0 44700.2n {vdd} 44708.8n {vdd} 44709n 0 44720n 0
+ 44720.2n {vdd} 44728.8n {vdd} 44729n 0 45740n 0 45740.2n {vdd} 45748.8n {vdd}
+ 45749n 0 45760n 0 45760.2n {vdd} 45768.8n {vdd} 45769n 0 46780n 0
+ 46780.2n {vdd} 46788.8n {vdd} 46789n 0 46800n 0 46800.2n {vdd} 46808.8n {vdd}
+ 46809n 0 47820n 0 47820.2n {vdd} 47828.8n {vdd} 47829n 0 47840n 0
+ 47840.2n {vdd} 47848.8n {vdd} 47849n 0 48860n 0 48860.2n {vdd} 48868.8n {vdd}
+ 48869n 0 48880n 0 48880.2n {vdd} 48888.8n {vdd} 48889n 0 49900n 0
+ 49900.2n {vdd} 49908.8n {vdd} 49909n 0 49920n 0 49920.2n {vdd} 49928.8n {vdd}
+ 49929n 0 50940n 0 50940.2n {vdd} 50948.8n {vdd} 50949n 0 50960n 0
+ 50960.2n {vdd} 50968.8n {vdd} 50969n 0 51980n 0 51980.2n {vdd} 51988.8n {vdd}
+ 51989n 0 52000n 0 52000.2n {vdd} 52008.8n {vdd} 52009n 0 53020n 0
+ 53020.2n {vdd} 53028.8n {vdd} 53029n 0 53040n 0 53040.2n {vdd} 53048.8n {vdd}
+ 53049n 0 54060n 0 54060.2n {vdd} 54068.8n {vdd} 54069n 0 54080n 0
+ 54080.2n {vdd} 54088.8n {vdd} 54089n 0 55100n 0 55100.2n {vdd} 55108.8n {vdd}
+ 55109n 0 55120n 0 55120.2n {vdd} 55128.8n {vdd} 55129n 0 56140n 0
+ 56140.2n {vdd} 56148.8n {vdd} 56149n 0 56160n 0 56160.2n {vdd} 56168.8n {vdd}
+ 56169n 0 57180n 0 57180.2n {vdd} 57188.8n {vdd} 57189n 0 57200n 0
+ 57200.2n {vdd} 57208.8n {vdd} 57209n 0 58220n 0 58220.2n {vdd} 58228.8n {vdd}
+ 58229n 0 58240n 0 58240.2n {vdd} 58248.8n {vdd} 58249n 0 59260n 0
+ 59260.2n {vdd} 59268.8n {vdd} 59269n 0 59280n 0 59280.2n {vdd} 59288.8n {vdd}
+ 59289n 0
+ )
rfire firesource firein 50
xbfire firein vss vss vin vin fire sky130_fd_sc_hd__buf_1

* qclr high at the start so the strobe latch starts reset
vclear clearsource 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 1027n 0 1027.2n {vdd} 1031n {vdd}
+ 1031.2n 0 1047n 0 1047.2n {vdd} 1051n {vdd} 1051.2n 0 2067n 0
+ 2067.2n {vdd} 2071n {vdd} 2071.2n 0 2087n 0 2087.2n {vdd} 2091n {vdd}
+ 2091.2n 0 3107n 0 3107.2n {vdd} 3111n {vdd} 3111.2n 0 3127n 0
+ 3127.2n {vdd} 3131n {vdd} 3131.2n 0 4147n 0 4147.2n {vdd} 4151n {vdd}
+ 4151.2n 0 4167n 0 4167.2n {vdd} 4171n {vdd} 4171.2n 0 5187n 0
+ 5187.2n {vdd} 5191n {vdd} 5191.2n 0 5207n 0 5207.2n {vdd} 5211n {vdd}
+ 5211.2n 0 6227n 0 6227.2n {vdd} 6231n {vdd} 6231.2n 0 6247n 0
+ 6247.2n {vdd} 6251n {vdd} 6251.2n 0 7267n 0 7267.2n {vdd} 7271n {vdd}
+ 7271.2n 0 7287n 0 7287.2n {vdd} 7291n {vdd} 7291.2n 0 8307n 0
+ 8307.2n {vdd} 8311n {vdd} 8311.2n 0 8327n 0 8327.2n {vdd} 8331n {vdd}
+ 8331.2n 0 9347n 0 9347.2n {vdd} 9351n {vdd} 9351.2n 0 9367n 0
+ 9367.2n {vdd} 9371n {vdd} 9371.2n 0 10387n 0 10387.2n {vdd} 10391n {vdd}
+ 10391.2n 0 10407n 0 10407.2n {vdd} 10411n {vdd} 10411.2n 0 11427n 0
+ 11427.2n {vdd} 11431n {vdd} 11431.2n 0 11447n 0 11447.2n {vdd} 11451n {vdd}
+ 11451.2n 0 12467n 0 12467.2n {vdd} 12471n {vdd} 12471.2n 0 12487n 0
+ 12487.2n {vdd} 12491n {vdd} 12491.2n 0 13507n 0 13507.2n {vdd} 13511n {vdd}
+ 13511.2n 0 13527n 0 13527.2n {vdd} 13531n {vdd} 13531.2n 0 14547n 0
+ 14547.2n {vdd} 14551n {vdd} 14551.2n 0 14567n 0 14567.2n {vdd} 14571n {vdd}
+ 14571.2n 0 15587n 0 15587.2n {vdd} 15591n {vdd} 15591.2n 0 15607n 0
+ 15607.2n {vdd} 15611n {vdd} 15611.2n 0 16627n 0 16627.2n {vdd} 16631n {vdd}
+ 16631.2n 0 16647n 0 16647.2n {vdd} 16651n {vdd} 16651.2n 0 17667n 0
+ 17667.2n {vdd} 17671n {vdd} 17671.2n 0 17687n 0 17687.2n {vdd} 17691n {vdd}
+ 17691.2n 0 18707n 0 18707.2n {vdd} 18711n {vdd} 18711.2n 0 18727n 0
+ 18727.2n {vdd} 18731n {vdd} 18731.2n 0 19747n 0 19747.2n {vdd} 19751n {vdd}
+ 19751.2n 0 19767n 0 19767.2n {vdd} 19771n {vdd} 19771.2n 0 20787n 0
+ 20787.2n {vdd} 20791n {vdd} 20791.2n 0 20807n 0 20807.2n {vdd} 20811n {vdd}
+ 20811.2n 0 21827n 0 21827.2n {vdd} 21831n {vdd} 21831.2n 0 21847n 0
+ 21847.2n {vdd} 21851n {vdd} 21851.2n 0 22867n 0 22867.2n {vdd} 22871n {vdd}
+ 22871.2n 0 22887n 0 22887.2n {vdd} 22891n {vdd} 22891.2n 0 23907n 0
+ 23907.2n {vdd} 23911n {vdd} 23911.2n 0 23927n 0 23927.2n {vdd} 23931n {vdd}
+ 23931.2n 0 24947n 0 24947.2n {vdd} 24951n {vdd} 24951.2n 0 24967n 0
+ 24967.2n {vdd} 24971n {vdd} 24971.2n 0 25987n 0 25987.2n {vdd} 25991n {vdd}
+ 25991.2n 0 26007n 0 26007.2n {vdd} 26011n {vdd} 26011.2n 0 27027n 0
+ 27027.2n {vdd} 27031n {vdd} 27031.2n 0 27047n 0 27047.2n {vdd} 27051n {vdd}
+ 27051.2n 0 28067n 0 28067.2n {vdd} 28071n {vdd} 28071.2n 0 28087n 0
+ 28087.2n {vdd} 28091n {vdd} 28091.2n 0 29107n 0 29107.2n {vdd} 29111n {vdd}
+ 29111.2n 0 29127n 0 29127.2n {vdd} 29131n {vdd} 29131.2n 0 30147n 0
+ 30147.2n {vdd} 30151n {vdd} 30151.2n 0 30167n 0 30167.2n {vdd} 30171n {vdd}
+ 30171.2n 0 31187n 0 31187.2n {vdd} 31191n {vdd} 31191.2n 0 31207n 0
+ 31207.2n {vdd} 31211n {vdd} 31211.2n 0 32227n 0 32227.2n {vdd} 32231n {vdd}
+ 32231.2n 0 32247n 0 32247.2n {vdd} 32251n {vdd} 32251.2n 0 33267n 0
+ 33267.2n {vdd} 33271n {vdd} 33271.2n 0 33287n 0 33287.2n {vdd} 33291n {vdd}
+ 33291.2n 0 34307n 0 34307.2n {vdd} 34311n {vdd} 34311.2n 0 34327n 0
+ 34327.2n {vdd} 34331n {vdd} 34331.2n 0 35347n 0 35347.2n {vdd} 35351n {vdd}
+ 35351.2n 0 35367n 0 35367.2n {vdd} 35371n {vdd} 35371.2n 0 36387n 0
+ 36387.2n {vdd} 36391n {vdd} 36391.2n 0 36407n 0 36407.2n {vdd} 36411n {vdd}
+ 36411.2n 0 37427n 0 37427.2n {vdd} 37431n {vdd} 37431.2n 0 37447n 0
+ 37447.2n {vdd} 37451n {vdd} 37451.2n 0 38467n 0 38467.2n {vdd} 38471n {vdd}
+ 38471.2n 0 38487n 0 38487.2n {vdd} 38491n {vdd} 38491.2n 0 39507n 0
+ 39507.2n {vdd} 39511n {vdd} 39511.2n 0 39527n 0 39527.2n {vdd} 39531n {vdd}
+ 39531.2n 0 40547n 0 40547.2n {vdd} 40551n {vdd} 40551.2n 0 40567n 0
+ 40567.2n {vdd} 40571n {vdd} 40571.2n 0 41587n 0 41587.2n {vdd} 41591n {vdd}
+ 41591.2n 0 41607n 0 41607.2n {vdd} 41611n {vdd} 41611.2n 0 42627n 0
+ 42627.2n {vdd} 42631n {vdd} 42631.2n 0 42647n 0 42647.2n {vdd} 42651n {vdd}
+ 42651.2n 0 43667n 0 43667.2n {vdd} 43671n {vdd} 43671.2n 0 43687n 0
+ 43687.2n {vdd} 43691n {vdd} 43691.2n 0 44707n 0 44707.2n {vdd} 44711n {vdd}
+ 44711.2n 0 44727n 0 44727.2n {vdd} 44731n {vdd} 44731.2n 0 45747n 0
+ 45747.2n {vdd} 45751n {vdd} 45751.2n 0 45767n 0 45767.2n {vdd} 45771n {vdd}
+ 45771.2n 0 46787n 0 46787.2n {vdd} 46791n {vdd} 46791.2n 0 46807n 0
+ 46807.2n {vdd} 46811n {vdd} 46811.2n 0 47827n 0 47827.2n {vdd} 47831n {vdd}
+ 47831.2n 0 47847n 0 47847.2n {vdd} 47851n {vdd} 47851.2n 0 48867n 0
+ 48867.2n {vdd} 48871n {vdd} 48871.2n 0 48887n 0 48887.2n {vdd} 48891n {vdd}
+ 48891.2n 0 49907n 0 49907.2n {vdd} 49911n {vdd} 49911.2n 0 49927n 0
+ 49927.2n {vdd} 49931n {vdd} 49931.2n 0 50947n 0 50947.2n {vdd} 50951n {vdd}
+ 50951.2n 0 50967n 0 50967.2n {vdd} 50971n {vdd} 50971.2n 0 51987n 0
+ 51987.2n {vdd} 51991n {vdd} 51991.2n 0 52007n 0 52007.2n {vdd} 52011n {vdd}
+ 52011.2n 0 53027n 0 53027.2n {vdd} 53031n {vdd} 53031.2n 0 53047n 0
+ 53047.2n {vdd} 53051n {vdd} 53051.2n 0 54067n 0 54067.2n {vdd} 54071n {vdd}
+ 54071.2n 0 54087n 0 54087.2n {vdd} 54091n {vdd} 54091.2n 0 55107n 0
+ 55107.2n {vdd} 55111n {vdd} 55111.2n 0 55127n 0 55127.2n {vdd} 55131n {vdd}
+ 55131.2n 0 56147n 0 56147.2n {vdd} 56151n {vdd} 56151.2n 0 56167n 0
+ 56167.2n {vdd} 56171n {vdd} 56171.2n 0 57187n 0 57187.2n {vdd} 57191n {vdd}
+ 57191.2n 0 57207n 0 57207.2n {vdd} 57211n {vdd} 57211.2n 0 58227n 0
+ 58227.2n {vdd} 58231n {vdd} 58231.2n 0 58247n 0 58247.2n {vdd} 58251n {vdd}
+ 58251.2n 0 59267n 0 59267.2n {vdd} 59271n {vdd} 59271.2n 0 59287n 0
+ 59287.2n {vdd} 59291n {vdd} 59291.2n 0
+ )
rclear clearsource clearin 50
xbclear clearin vss vss vin vin qclr sky130_fd_sc_hd__buf_1

vsense sensesource 0 pwl(0 1.37900 1060n 1.37900 1060.2n 1.37800 2100n 1.37800 2100.2n 1.37700 3140n 1.37700
+ 3140.2n 1.37600 4180n 1.37600 4180.2n 1.37500 5220n 1.37500 5220.2n 1.37400 6260n 1.37400
+ 6260.2n 1.37300 7300n 1.37300 7300.2n 1.37200 8340n 1.37200 8340.2n 1.37100 9380n 1.37100
+ 9380.2n 1.37000 10420n 1.37000 10420.2n 1.36900 11460n 1.36900 11460.2n 1.36800 12500n 1.36800
+ 12500.2n 1.36700 13540n 1.36700 13540.2n 1.36600 14580n 1.36600 14580.2n 1.36500 15620n 1.36500
+ 15620.2n 1.36400 16660n 1.36400 16660.2n 1.36300 17700n 1.36300 17700.2n 1.36200 18740n 1.36200
+ 18740.2n 1.36100 19780n 1.36100 19780.2n 1.36000 20820n 1.36000 20820.2n 1.35900 21860n 1.35900
+ 21860.2n 1.35800 22900n 1.35800 22900.2n 1.35700 23940n 1.35700 23940.2n 1.35600 24980n 1.35600
+ 24980.2n 1.35500 26020n 1.35500 26020.2n 1.35400 27060n 1.35400 27060.2n 1.35300 28100n 1.35300
+ 28100.2n 1.35200 29140n 1.35200 29140.2n 1.35100 30180n 1.35100 30180.2n 1.35000 31220n 1.35000
+ 31220.2n 1.34900 32260n 1.34900 32260.2n 1.34800 33300n 1.34800 33300.2n 1.34700 34340n 1.34700
+ 34340.2n 1.34600 35380n 1.34600 35380.2n 1.34500 36420n 1.34500 36420.2n 1.34400 37460n 1.34400
+ 37460.2n 1.34300 38500n 1.34300 38500.2n 1.34200 39540n 1.34200 39540.2n 1.34100 40580n 1.34100
+ 40580.2n 1.34000 41620n 1.34000 41620.2n 1.33900 42660n 1.33900 42660.2n 1.33800 43700n 1.33800
+ 43700.2n 1.33700 44740n 1.33700 44740.2n 1.33600 45780n 1.33600 45780.2n 1.33500 46820n 1.33500
+ 46820.2n 1.33400 47860n 1.33400 47860.2n 1.33300 48900n 1.33300 48900.2n 1.33200 49940n 1.33200
+ 49940.2n 1.33100 50980n 1.33100 50980.2n 1.33000 52020n 1.33000 52020.2n 1.32900 53060n 1.32900
+ 53060.2n 1.32800 54100n 1.32800 54100.2n 1.32700 55140n 1.32700 55140.2n 1.32600 56180n 1.32600
+ 56180.2n 1.32500 57220n 1.32500 57220.2n 1.32400 58260n 1.32400 58260.2n 1.32300
+ )

rsource sensesource vout 1

* output capacitor and sense line of the core
xcout vout_mim vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111 $ 111 x 1.8 pF: 200 pF on VOUT
rcout vout vout_mim sky130_fd_pr__res_generic_m4 w=40 l=300 $ 0.35 ohm: metal-4 straps across the bank
rsense vout voutsense sky130_fd_pr__res_generic_m3 w=1 l=200 $ 9 ohm: 200 um of 1 um metal 3

* blocks, wired as in the core except for uds
xbias vin vss vref nbias pbias vovs rail gotsag_bias
xdetector vin vss voutsense vuds vovs nbias uds ovs gotsag_detector
xquantizer vin vss vref voutsense vovs vuds nbias pbias fire clk qclr
+ q0 q1 q2 q3 q4 q5 q6 ready err gotsag_quantizer
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 $ 3 x 1.8 pF: the core's reference decoupling

* estimated wire loads of the core
cw_vuds vuds vss 15f
cw_vovs vovs vss 15f
cw_nbias nbias vss 20f
cw_pbias pbias vss 10f
cw_sense voutsense vss 30f
cw_uds uds vss 10f
cw_fire fire vss 10f
cw_ovs ovs vss 10f
cw_ready ready vss 10f
cw_err err vss 10f
cw_qclr qclr vss 10f
cw_clk clk vss 20f
cw_q0 q0 vss 8f
cw_q1 q1 vss 8f
cw_q2 q2 vss 8f
cw_q3 q3 vss 8f
cw_q4 q4 vss 8f
cw_q5 q5 vss 8f
cw_q6 q6 vss 8f

* next stage, as in the harness
xbuds uds vss vss vin vin uds_in sky130_fd_sc_hd__buf_1
xbovs ovs vss vss vin vin ovs_in sky130_fd_sc_hd__buf_1
xbready ready vss vss vin vin ready_in sky130_fd_sc_hd__buf_1
xberr err vss vss vin vin err_in sky130_fd_sc_hd__buf_1
xbq0 q0 vss vss vin vin q0_in sky130_fd_sc_hd__buf_1
xbq1 q1 vss vss vin vin q1_in sky130_fd_sc_hd__buf_1
xbq2 q2 vss vss vin vin q2_in sky130_fd_sc_hd__buf_1
xbq3 q3 vss vss vin vin q3_in sky130_fd_sc_hd__buf_1
xbq4 q4 vss vss vin vin q4_in sky130_fd_sc_hd__buf_1
xbq5 q5 vss vss vin vin q5_in sky130_fd_sc_hd__buf_1
xbq6 q6 vss vss vin vin q6_in sky130_fd_sc_hd__buf_1

* the held inputs differ by a few mV on 1.4 V, below the default relative tolerance
.option reltol=1e-4
.tran 50p 59300n 0 5n

.control
set num_threads=1
save vin vref voutsense ready q0 q1 q2 q3 q4 q5 q6 xquantizer.strobe
+ xquantizer.tap0 xquantizer.tap1 xquantizer.tap2 xquantizer.tap3 xquantizer.tap4 xquantizer.tap5 xquantizer.tap6
run

let half = v(vin)[0] / 2
let strobe = v(xquantizer.strobe)

* taps at the operating point
let taps = vector(7)
let taps[0] = 1e3 * (v(vref)[0] - v(xquantizer.tap0)[0])
let taps[1] = 1e3 * (v(vref)[0] - v(xquantizer.tap1)[0])
let taps[2] = 1e3 * (v(vref)[0] - v(xquantizer.tap2)[0])
let taps[3] = 1e3 * (v(vref)[0] - v(xquantizer.tap3)[0])
let taps[4] = 1e3 * (v(vref)[0] - v(xquantizer.tap4)[0])
let taps[5] = 1e3 * (v(vref)[0] - v(xquantizer.tap5)[0])
let taps[6] = 1e3 * (v(vref)[0] - v(xquantizer.tap6)[0])

* each level is read before its strobes and after ready, first after the idle (case 0), then 20 ns later (case 1)
* found is 0 until q_k first reads high and 1 once a trip is found; -1 if q_k was already high at the first level
let trips = vector(14) * 0
let found = vector(14) * 0
let code = vector(7) * 0
let unready = 0
let uncleared = 0
let bubbles = 0
let ready_max = 0
let n = 0
while n lt 57
  let depth = 21 + n
  let case = 0
  while case lt 2
    let fire = 20n + n * 1040n + 1000n + case * 20n
    let before = fire - 1n
    let after = fire + 6n
    meas tran ready_before find v(ready) at=$&before
    meas tran q0_before find v(q0) at=$&before
    meas tran q6_before find v(q6) at=$&before
    if (ready_before gt half) + (q0_before gt half) + (q6_before gt half) gt 0
      let uncleared = uncleared + 1
    end
    meas tran ready_after find v(ready) at=$&after
    if ready_after lt half
      let unready = unready + 1
    end
    let count = 2 * n + case + 1
    meas tran ready_delay trig strobe val=$&half rise=$&count targ v(ready) val=$&half rise=$&count
    if ready_delay gt ready_max
      let ready_max = ready_delay
    end

    meas tran c0 find v(q0) at=$&after
    meas tran c1 find v(q1) at=$&after
    meas tran c2 find v(q2) at=$&after
    meas tran c3 find v(q3) at=$&after
    meas tran c4 find v(q4) at=$&after
    meas tran c5 find v(q5) at=$&after
    meas tran c6 find v(q6) at=$&after
    let code[0] = c0 gt half
    let code[1] = c1 gt half
    let code[2] = c2 gt half
    let code[3] = c3 gt half
    let code[4] = c4 gt half
    let code[5] = c5 gt half
    let code[6] = c6 gt half

    let k = 0
    while k lt 7
      let slot = 7 * case + k
      if code[k]
        if found[slot] eq 0
          if n eq 0
            let found[slot] = -1
          else
            let trips[slot] = depth - 0.5
            let found[slot] = 1
          end
        end
      else
        if found[slot] ne 0
          let bubbles = bubbles + 1
        end
      end
      let k = k + 1
    end
    let case = case + 1
  end
  let n = n + 1
end

* kickback, the largest move of a tap from just before the strobe until ready, at the idle strobe of the middle level
let count = 57
meas tran strobe_start when strobe=$&half rise=$&count
meas tran ready_done when v(ready)=$&half rise=$&count
let reference = strobe_start - 0.3n
let kick = 0
meas tran before0 find v(xquantizer.tap0) at=$&reference
meas tran low0 min v(xquantizer.tap0) from=$&reference to=$&ready_done
meas tran high0 max v(xquantizer.tap0) from=$&reference to=$&ready_done
if abs(low0 - before0) gt kick
  let kick = abs(low0 - before0)
end
if abs(high0 - before0) gt kick
  let kick = abs(high0 - before0)
end
meas tran before3 find v(xquantizer.tap3) at=$&reference
meas tran low3 min v(xquantizer.tap3) from=$&reference to=$&ready_done
meas tran high3 max v(xquantizer.tap3) from=$&reference to=$&ready_done
if abs(low3 - before3) gt kick
  let kick = abs(low3 - before3)
end
if abs(high3 - before3) gt kick
  let kick = abs(high3 - before3)
end
meas tran before6 find v(xquantizer.tap6) at=$&reference
meas tran low6 min v(xquantizer.tap6) from=$&reference to=$&ready_done
meas tran high6 max v(xquantizer.tap6) from=$&reference to=$&ready_done
if abs(low6 - before6) gt kick
  let kick = abs(low6 - before6)
end
if abs(high6 - before6) gt kick
  let kick = abs(high6 - before6)
end

* figures
* the suffix is kept in a variable because $&k_mv would read as one name
set unit = _mv
set separator = _
let k = 0
while k lt 7
  let value = taps[k]
  echo "tap$&k$unit = $&value"
  let case = 0
  while case lt 2
    let slot = 7 * case + k
    let value = trips[slot]
    if case eq 0
      set name = idle
    else
      set name = repeat
    end
    if found[slot] eq 1
      echo "trip$&k$separator$name$unit = $&value"
    end
    if found[slot] eq 0
      echo "q$&k never read high up to 77 mV ($name), no trip point"
    end
    if found[slot] eq -1
      echo "q$&k already read high at 21 mV ($name), no trip point"
    end
    let case = case + 1
  end
  let k = k + 1
end
let kick_mv = 1e3 * kick
let ready_max_ns = 1e9 * ready_max
echo "kick_mv = $&kick_mv"
echo "ready_max_ns = $&ready_max_ns"
echo "unready_levels = $&unready"
echo "uncleared_levels = $&uncleared"
echo "bubbles = $&bubbles"
.endc
.end

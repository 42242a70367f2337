* pd_core: triwave gain, lock offset and ripple against clock phase

.param timer=60p

vdd vdd 0 {vdd}
vddpd vddpd 0 {vdd}

* VREFPD tap and the PD comparator on VINT
xref vdd 0 vref vrefpd rx_vref
xcompare vdd 0 vint vrefpd cmp 0 0 0 0 0 vdd decision decision_n sampler
cdecision decision 0 5f

* data
vdata datasrc 0 pwl(0.0p 0 12470.0p 0 12530.0p {vdd} 23095.0p {vdd} 23155.0p 0 32470.0p 0 32530.0p
+ {vdd} 43095.0p {vdd} 43155.0p 0 52470.0p 0 52530.0p {vdd} 63095.0p {vdd} 63155.0p 0 72470.0p 0
+ 72530.0p {vdd} 83095.0p {vdd} 83155.0p 0 92470.0p 0 92530.0p {vdd} 103095.0p {vdd} 103155.0p 0
+ 109970.0p 0 110030.0p {vdd} 110595.0p {vdd} 110655.0p 0 113095.0p 0 113155.0p {vdd} 113720.0p {vdd}
+ 113780.0p 0 114345.0p 0 114405.0p {vdd} 114970.0p {vdd} 115030.0p 0 116845.0p 0 116905.0p {vdd}
+ 119345.0p {vdd} 119405.0p 0 119970.0p 0 120030.0p {vdd} 120595.0p {vdd} 120655.0p 0 123095.0p 0
+ 123155.0p {vdd} 123720.0p {vdd} 123780.0p 0 124345.0p 0 124405.0p {vdd} 124970.0p {vdd} 125030.0p 0
+ 126845.0p 0 126905.0p {vdd} 129345.0p {vdd} 129405.0p 0 129970.0p 0 130030.0p {vdd} 130595.0p {vdd}
+ 130655.0p 0 133095.0p 0 133155.0p {vdd} 133720.0p {vdd} 133780.0p 0 134345.0p 0 134405.0p {vdd}
+ 134970.0p {vdd} 135030.0p 0 136845.0p 0 136905.0p {vdd} 139345.0p {vdd} 139405.0p 0 147470.0p 0
+ 147530.0p {vdd} 148095.0p {vdd} 148155.0p 0)

* clock, phase stepped word by word
vclk clksrc 0 pwl(0.0p 0 187.5p 0 237.5p {vdd} 812.5p {vdd} 862.5p 0 1437.5p 0 1487.5p {vdd} 2062.5p
+ {vdd} 2112.5p 0 2687.5p 0 2737.5p {vdd} 3312.5p {vdd} 3362.5p 0 3937.5p 0 3987.5p {vdd} 4562.5p
+ {vdd} 4612.5p 0 5187.5p 0 5237.5p {vdd} 5812.5p {vdd} 5862.5p 0 6437.5p 0 6487.5p {vdd} 7062.5p
+ {vdd} 7112.5p 0 7687.5p 0 7737.5p {vdd} 8312.5p {vdd} 8362.5p 0 8937.5p 0 8987.5p {vdd} 9562.5p
+ {vdd} 9612.5p 0 10187.5p 0 10237.5p {vdd} 10812.5p {vdd} 10862.5p 0 11437.5p 0 11487.5p {vdd}
+ 12062.5p {vdd} 12112.5p 0 12687.5p 0 12737.5p {vdd} 13312.5p {vdd} 13362.5p 0 13937.5p 0 13987.5p
+ {vdd} 14562.5p {vdd} 14612.5p 0 15187.5p 0 15237.5p {vdd} 15812.5p {vdd} 15862.5p 0 16437.5p 0
+ 16487.5p {vdd} 17062.5p {vdd} 17112.5p 0 17687.5p 0 17737.5p {vdd} 18312.5p {vdd} 18362.5p 0
+ 18937.5p 0 18987.5p {vdd} 19562.5p {vdd} 19612.5p 0 20187.5p 0 20237.5p {vdd} 20812.5p {vdd}
+ 20862.5p 0 21437.5p 0 21487.5p {vdd} 22062.5p {vdd} 22112.5p 0 22687.5p 0 22737.5p {vdd} 23312.5p
+ {vdd} 23362.5p 0 23937.5p 0 23987.5p {vdd} 24562.5p {vdd} 24612.5p 0 25187.5p 0 25237.5p {vdd}
+ 25812.5p {vdd} 25862.5p 0 26437.5p 0 26487.5p {vdd} 27062.5p {vdd} 27112.5p 0 27687.5p 0 27737.5p
+ {vdd} 28312.5p {vdd} 28362.5p 0 28937.5p 0 28987.5p {vdd} 29562.5p {vdd} 29612.5p 0 30237.5p 0
+ 30287.5p {vdd} 30862.5p {vdd} 30912.5p 0 31487.5p 0 31537.5p {vdd} 32112.5p {vdd} 32162.5p 0
+ 32737.5p 0 32787.5p {vdd} 33362.5p {vdd} 33412.5p 0 33987.5p 0 34037.5p {vdd} 34612.5p {vdd}
+ 34662.5p 0 35237.5p 0 35287.5p {vdd} 35862.5p {vdd} 35912.5p 0 36487.5p 0 36537.5p {vdd} 37112.5p
+ {vdd} 37162.5p 0 37737.5p 0 37787.5p {vdd} 38362.5p {vdd} 38412.5p 0 38987.5p 0 39037.5p {vdd}
+ 39612.5p {vdd} 39662.5p 0 40237.5p 0 40287.5p {vdd} 40862.5p {vdd} 40912.5p 0 41487.5p 0 41537.5p
+ {vdd} 42112.5p {vdd} 42162.5p 0 42737.5p 0 42787.5p {vdd} 43362.5p {vdd} 43412.5p 0 43987.5p 0
+ 44037.5p {vdd} 44612.5p {vdd} 44662.5p 0 45237.5p 0 45287.5p {vdd} 45862.5p {vdd} 45912.5p 0
+ 46487.5p 0 46537.5p {vdd} 47112.5p {vdd} 47162.5p 0 47737.5p 0 47787.5p {vdd} 48362.5p {vdd}
+ 48412.5p 0 48987.5p 0 49037.5p {vdd} 49612.5p {vdd} 49662.5p 0 50287.5p 0 50337.5p {vdd} 50912.5p
+ {vdd} 50962.5p 0 51537.5p 0 51587.5p {vdd} 52162.5p {vdd} 52212.5p 0 52787.5p 0 52837.5p {vdd}
+ 53412.5p {vdd} 53462.5p 0 54037.5p 0 54087.5p {vdd} 54662.5p {vdd} 54712.5p 0 55287.5p 0 55337.5p
+ {vdd} 55912.5p {vdd} 55962.5p 0 56537.5p 0 56587.5p {vdd} 57162.5p {vdd} 57212.5p 0 57787.5p 0
+ 57837.5p {vdd} 58412.5p {vdd} 58462.5p 0 59037.5p 0 59087.5p {vdd} 59662.5p {vdd} 59712.5p 0
+ 60287.5p 0 60337.5p {vdd} 60912.5p {vdd} 60962.5p 0 61537.5p 0 61587.5p {vdd} 62162.5p {vdd}
+ 62212.5p 0 62787.5p 0 62837.5p {vdd} 63412.5p {vdd} 63462.5p 0 64037.5p 0 64087.5p {vdd} 64662.5p
+ {vdd} 64712.5p 0 65287.5p 0 65337.5p {vdd} 65912.5p {vdd} 65962.5p 0 66537.5p 0 66587.5p {vdd}
+ 67162.5p {vdd} 67212.5p 0 67787.5p 0 67837.5p {vdd} 68412.5p {vdd} 68462.5p 0 69037.5p 0 69087.5p
+ {vdd} 69662.5p {vdd} 69712.5p 0 70337.5p 0 70387.5p {vdd} 70962.5p {vdd} 71012.5p 0 71587.5p 0
+ 71637.5p {vdd} 72212.5p {vdd} 72262.5p 0 72837.5p 0 72887.5p {vdd} 73462.5p {vdd} 73512.5p 0
+ 74087.5p 0 74137.5p {vdd} 74712.5p {vdd} 74762.5p 0 75337.5p 0 75387.5p {vdd} 75962.5p {vdd}
+ 76012.5p 0 76587.5p 0 76637.5p {vdd} 77212.5p {vdd} 77262.5p 0 77837.5p 0 77887.5p {vdd} 78462.5p
+ {vdd} 78512.5p 0 79087.5p 0 79137.5p {vdd} 79712.5p {vdd} 79762.5p 0 80337.5p 0 80387.5p {vdd}
+ 80962.5p {vdd} 81012.5p 0 81587.5p 0 81637.5p {vdd} 82212.5p {vdd} 82262.5p 0 82837.5p 0 82887.5p
+ {vdd} 83462.5p {vdd} 83512.5p 0 84087.5p 0 84137.5p {vdd} 84712.5p {vdd} 84762.5p 0 85337.5p 0
+ 85387.5p {vdd} 85962.5p {vdd} 86012.5p 0 86587.5p 0 86637.5p {vdd} 87212.5p {vdd} 87262.5p 0
+ 87837.5p 0 87887.5p {vdd} 88462.5p {vdd} 88512.5p 0 89087.5p 0 89137.5p {vdd} 89712.5p {vdd}
+ 89762.5p 0 90387.5p 0 90437.5p {vdd} 91012.5p {vdd} 91062.5p 0 91637.5p 0 91687.5p {vdd} 92262.5p
+ {vdd} 92312.5p 0 92887.5p 0 92937.5p {vdd} 93512.5p {vdd} 93562.5p 0 94137.5p 0 94187.5p {vdd}
+ 94762.5p {vdd} 94812.5p 0 95387.5p 0 95437.5p {vdd} 96012.5p {vdd} 96062.5p 0 96637.5p 0 96687.5p
+ {vdd} 97262.5p {vdd} 97312.5p 0 97887.5p 0 97937.5p {vdd} 98512.5p {vdd} 98562.5p 0 99137.5p 0
+ 99187.5p {vdd} 99762.5p {vdd} 99812.5p 0 100387.5p 0 100437.5p {vdd} 101012.5p {vdd} 101062.5p 0
+ 101637.5p 0 101687.5p {vdd} 102262.5p {vdd} 102312.5p 0 102887.5p 0 102937.5p {vdd} 103512.5p {vdd}
+ 103562.5p 0 104137.5p 0 104187.5p {vdd} 104762.5p {vdd} 104812.5p 0 105387.5p 0 105437.5p {vdd}
+ 106012.5p {vdd} 106062.5p 0 106637.5p 0 106687.5p {vdd} 107262.5p {vdd} 107312.5p 0 107887.5p 0
+ 107937.5p {vdd} 108512.5p {vdd} 108562.5p 0 109137.5p 0 109187.5p {vdd} 109762.5p {vdd} 109812.5p 0
+ 110337.5p 0 110387.5p {vdd} 110962.5p {vdd} 111012.5p 0 111587.5p 0 111637.5p {vdd} 112212.5p {vdd}
+ 112262.5p 0 112837.5p 0 112887.5p {vdd} 113462.5p {vdd} 113512.5p 0 114087.5p 0 114137.5p {vdd}
+ 114712.5p {vdd} 114762.5p 0 115337.5p 0 115387.5p {vdd} 115962.5p {vdd} 116012.5p 0 116587.5p 0
+ 116637.5p {vdd} 117212.5p {vdd} 117262.5p 0 117837.5p 0 117887.5p {vdd} 118462.5p {vdd} 118512.5p 0
+ 119087.5p 0 119137.5p {vdd} 119712.5p {vdd} 119762.5p 0 120287.5p 0 120337.5p {vdd} 120912.5p {vdd}
+ 120962.5p 0 121537.5p 0 121587.5p {vdd} 122162.5p {vdd} 122212.5p 0 122787.5p 0 122837.5p {vdd}
+ 123412.5p {vdd} 123462.5p 0 124037.5p 0 124087.5p {vdd} 124662.5p {vdd} 124712.5p 0 125287.5p 0
+ 125337.5p {vdd} 125912.5p {vdd} 125962.5p 0 126537.5p 0 126587.5p {vdd} 127162.5p {vdd} 127212.5p 0
+ 127787.5p 0 127837.5p {vdd} 128412.5p {vdd} 128462.5p 0 129037.5p 0 129087.5p {vdd} 129662.5p {vdd}
+ 129712.5p 0 130237.5p 0 130287.5p {vdd} 130862.5p {vdd} 130912.5p 0 131487.5p 0 131537.5p {vdd}
+ 132112.5p {vdd} 132162.5p 0 132737.5p 0 132787.5p {vdd} 133362.5p {vdd} 133412.5p 0 133987.5p 0
+ 134037.5p {vdd} 134612.5p {vdd} 134662.5p 0 135237.5p 0 135287.5p {vdd} 135862.5p {vdd} 135912.5p 0
+ 136487.5p 0 136537.5p {vdd} 137112.5p {vdd} 137162.5p 0 137737.5p 0 137787.5p {vdd} 138362.5p {vdd}
+ 138412.5p 0 138987.5p 0 139037.5p {vdd} 139612.5p {vdd} 139662.5p 0 140287.5p 0 140337.5p {vdd}
+ 140912.5p {vdd} 140962.5p 0 141537.5p 0 141587.5p {vdd} 142162.5p {vdd} 142212.5p 0 142787.5p 0
+ 142837.5p {vdd} 143412.5p {vdd} 143462.5p 0 144037.5p 0 144087.5p {vdd} 144662.5p {vdd} 144712.5p 0
+ 145287.5p 0 145337.5p {vdd} 145912.5p {vdd} 145962.5p 0 146537.5p 0 146587.5p {vdd} 147162.5p {vdd}
+ 147212.5p 0 147787.5p 0 147837.5p {vdd} 148412.5p {vdd} 148462.5p 0 149037.5p 0 149087.5p {vdd}
+ 149662.5p {vdd} 149712.5p 0)
vclkb clkbsrc 0 pwl(0.0p {vdd} 187.5p {vdd} 237.5p 0 812.5p 0 862.5p {vdd} 1437.5p {vdd} 1487.5p 0
+ 2062.5p 0 2112.5p {vdd} 2687.5p {vdd} 2737.5p 0 3312.5p 0 3362.5p {vdd} 3937.5p {vdd} 3987.5p 0
+ 4562.5p 0 4612.5p {vdd} 5187.5p {vdd} 5237.5p 0 5812.5p 0 5862.5p {vdd} 6437.5p {vdd} 6487.5p 0
+ 7062.5p 0 7112.5p {vdd} 7687.5p {vdd} 7737.5p 0 8312.5p 0 8362.5p {vdd} 8937.5p {vdd} 8987.5p 0
+ 9562.5p 0 9612.5p {vdd} 10187.5p {vdd} 10237.5p 0 10812.5p 0 10862.5p {vdd} 11437.5p {vdd} 11487.5p
+ 0 12062.5p 0 12112.5p {vdd} 12687.5p {vdd} 12737.5p 0 13312.5p 0 13362.5p {vdd} 13937.5p {vdd}
+ 13987.5p 0 14562.5p 0 14612.5p {vdd} 15187.5p {vdd} 15237.5p 0 15812.5p 0 15862.5p {vdd} 16437.5p
+ {vdd} 16487.5p 0 17062.5p 0 17112.5p {vdd} 17687.5p {vdd} 17737.5p 0 18312.5p 0 18362.5p {vdd}
+ 18937.5p {vdd} 18987.5p 0 19562.5p 0 19612.5p {vdd} 20187.5p {vdd} 20237.5p 0 20812.5p 0 20862.5p
+ {vdd} 21437.5p {vdd} 21487.5p 0 22062.5p 0 22112.5p {vdd} 22687.5p {vdd} 22737.5p 0 23312.5p 0
+ 23362.5p {vdd} 23937.5p {vdd} 23987.5p 0 24562.5p 0 24612.5p {vdd} 25187.5p {vdd} 25237.5p 0
+ 25812.5p 0 25862.5p {vdd} 26437.5p {vdd} 26487.5p 0 27062.5p 0 27112.5p {vdd} 27687.5p {vdd}
+ 27737.5p 0 28312.5p 0 28362.5p {vdd} 28937.5p {vdd} 28987.5p 0 29562.5p 0 29612.5p {vdd} 30237.5p
+ {vdd} 30287.5p 0 30862.5p 0 30912.5p {vdd} 31487.5p {vdd} 31537.5p 0 32112.5p 0 32162.5p {vdd}
+ 32737.5p {vdd} 32787.5p 0 33362.5p 0 33412.5p {vdd} 33987.5p {vdd} 34037.5p 0 34612.5p 0 34662.5p
+ {vdd} 35237.5p {vdd} 35287.5p 0 35862.5p 0 35912.5p {vdd} 36487.5p {vdd} 36537.5p 0 37112.5p 0
+ 37162.5p {vdd} 37737.5p {vdd} 37787.5p 0 38362.5p 0 38412.5p {vdd} 38987.5p {vdd} 39037.5p 0
+ 39612.5p 0 39662.5p {vdd} 40237.5p {vdd} 40287.5p 0 40862.5p 0 40912.5p {vdd} 41487.5p {vdd}
+ 41537.5p 0 42112.5p 0 42162.5p {vdd} 42737.5p {vdd} 42787.5p 0 43362.5p 0 43412.5p {vdd} 43987.5p
+ {vdd} 44037.5p 0 44612.5p 0 44662.5p {vdd} 45237.5p {vdd} 45287.5p 0 45862.5p 0 45912.5p {vdd}
+ 46487.5p {vdd} 46537.5p 0 47112.5p 0 47162.5p {vdd} 47737.5p {vdd} 47787.5p 0 48362.5p 0 48412.5p
+ {vdd} 48987.5p {vdd} 49037.5p 0 49612.5p 0 49662.5p {vdd} 50287.5p {vdd} 50337.5p 0 50912.5p 0
+ 50962.5p {vdd} 51537.5p {vdd} 51587.5p 0 52162.5p 0 52212.5p {vdd} 52787.5p {vdd} 52837.5p 0
+ 53412.5p 0 53462.5p {vdd} 54037.5p {vdd} 54087.5p 0 54662.5p 0 54712.5p {vdd} 55287.5p {vdd}
+ 55337.5p 0 55912.5p 0 55962.5p {vdd} 56537.5p {vdd} 56587.5p 0 57162.5p 0 57212.5p {vdd} 57787.5p
+ {vdd} 57837.5p 0 58412.5p 0 58462.5p {vdd} 59037.5p {vdd} 59087.5p 0 59662.5p 0 59712.5p {vdd}
+ 60287.5p {vdd} 60337.5p 0 60912.5p 0 60962.5p {vdd} 61537.5p {vdd} 61587.5p 0 62162.5p 0 62212.5p
+ {vdd} 62787.5p {vdd} 62837.5p 0 63412.5p 0 63462.5p {vdd} 64037.5p {vdd} 64087.5p 0 64662.5p 0
+ 64712.5p {vdd} 65287.5p {vdd} 65337.5p 0 65912.5p 0 65962.5p {vdd} 66537.5p {vdd} 66587.5p 0
+ 67162.5p 0 67212.5p {vdd} 67787.5p {vdd} 67837.5p 0 68412.5p 0 68462.5p {vdd} 69037.5p {vdd}
+ 69087.5p 0 69662.5p 0 69712.5p {vdd} 70337.5p {vdd} 70387.5p 0 70962.5p 0 71012.5p {vdd} 71587.5p
+ {vdd} 71637.5p 0 72212.5p 0 72262.5p {vdd} 72837.5p {vdd} 72887.5p 0 73462.5p 0 73512.5p {vdd}
+ 74087.5p {vdd} 74137.5p 0 74712.5p 0 74762.5p {vdd} 75337.5p {vdd} 75387.5p 0 75962.5p 0 76012.5p
+ {vdd} 76587.5p {vdd} 76637.5p 0 77212.5p 0 77262.5p {vdd} 77837.5p {vdd} 77887.5p 0 78462.5p 0
+ 78512.5p {vdd} 79087.5p {vdd} 79137.5p 0 79712.5p 0 79762.5p {vdd} 80337.5p {vdd} 80387.5p 0
+ 80962.5p 0 81012.5p {vdd} 81587.5p {vdd} 81637.5p 0 82212.5p 0 82262.5p {vdd} 82837.5p {vdd}
+ 82887.5p 0 83462.5p 0 83512.5p {vdd} 84087.5p {vdd} 84137.5p 0 84712.5p 0 84762.5p {vdd} 85337.5p
+ {vdd} 85387.5p 0 85962.5p 0 86012.5p {vdd} 86587.5p {vdd} 86637.5p 0 87212.5p 0 87262.5p {vdd}
+ 87837.5p {vdd} 87887.5p 0 88462.5p 0 88512.5p {vdd} 89087.5p {vdd} 89137.5p 0 89712.5p 0 89762.5p
+ {vdd} 90387.5p {vdd} 90437.5p 0 91012.5p 0 91062.5p {vdd} 91637.5p {vdd} 91687.5p 0 92262.5p 0
+ 92312.5p {vdd} 92887.5p {vdd} 92937.5p 0 93512.5p 0 93562.5p {vdd} 94137.5p {vdd} 94187.5p 0
+ 94762.5p 0 94812.5p {vdd} 95387.5p {vdd} 95437.5p 0 96012.5p 0 96062.5p {vdd} 96637.5p {vdd}
+ 96687.5p 0 97262.5p 0 97312.5p {vdd} 97887.5p {vdd} 97937.5p 0 98512.5p 0 98562.5p {vdd} 99137.5p
+ {vdd} 99187.5p 0 99762.5p 0 99812.5p {vdd} 100387.5p {vdd} 100437.5p 0 101012.5p 0 101062.5p {vdd}
+ 101637.5p {vdd} 101687.5p 0 102262.5p 0 102312.5p {vdd} 102887.5p {vdd} 102937.5p 0 103512.5p 0
+ 103562.5p {vdd} 104137.5p {vdd} 104187.5p 0 104762.5p 0 104812.5p {vdd} 105387.5p {vdd} 105437.5p 0
+ 106012.5p 0 106062.5p {vdd} 106637.5p {vdd} 106687.5p 0 107262.5p 0 107312.5p {vdd} 107887.5p {vdd}
+ 107937.5p 0 108512.5p 0 108562.5p {vdd} 109137.5p {vdd} 109187.5p 0 109762.5p 0 109812.5p {vdd}
+ 110337.5p {vdd} 110387.5p 0 110962.5p 0 111012.5p {vdd} 111587.5p {vdd} 111637.5p 0 112212.5p 0
+ 112262.5p {vdd} 112837.5p {vdd} 112887.5p 0 113462.5p 0 113512.5p {vdd} 114087.5p {vdd} 114137.5p 0
+ 114712.5p 0 114762.5p {vdd} 115337.5p {vdd} 115387.5p 0 115962.5p 0 116012.5p {vdd} 116587.5p {vdd}
+ 116637.5p 0 117212.5p 0 117262.5p {vdd} 117837.5p {vdd} 117887.5p 0 118462.5p 0 118512.5p {vdd}
+ 119087.5p {vdd} 119137.5p 0 119712.5p 0 119762.5p {vdd} 120287.5p {vdd} 120337.5p 0 120912.5p 0
+ 120962.5p {vdd} 121537.5p {vdd} 121587.5p 0 122162.5p 0 122212.5p {vdd} 122787.5p {vdd} 122837.5p 0
+ 123412.5p 0 123462.5p {vdd} 124037.5p {vdd} 124087.5p 0 124662.5p 0 124712.5p {vdd} 125287.5p {vdd}
+ 125337.5p 0 125912.5p 0 125962.5p {vdd} 126537.5p {vdd} 126587.5p 0 127162.5p 0 127212.5p {vdd}
+ 127787.5p {vdd} 127837.5p 0 128412.5p 0 128462.5p {vdd} 129037.5p {vdd} 129087.5p 0 129662.5p 0
+ 129712.5p {vdd} 130237.5p {vdd} 130287.5p 0 130862.5p 0 130912.5p {vdd} 131487.5p {vdd} 131537.5p 0
+ 132112.5p 0 132162.5p {vdd} 132737.5p {vdd} 132787.5p 0 133362.5p 0 133412.5p {vdd} 133987.5p {vdd}
+ 134037.5p 0 134612.5p 0 134662.5p {vdd} 135237.5p {vdd} 135287.5p 0 135862.5p 0 135912.5p {vdd}
+ 136487.5p {vdd} 136537.5p 0 137112.5p 0 137162.5p {vdd} 137737.5p {vdd} 137787.5p 0 138362.5p 0
+ 138412.5p {vdd} 138987.5p {vdd} 139037.5p 0 139612.5p 0 139662.5p {vdd} 140287.5p {vdd} 140337.5p 0
+ 140912.5p 0 140962.5p {vdd} 141537.5p {vdd} 141587.5p 0 142162.5p 0 142212.5p {vdd} 142787.5p {vdd}
+ 142837.5p 0 143412.5p 0 143462.5p {vdd} 144037.5p {vdd} 144087.5p 0 144662.5p 0 144712.5p {vdd}
+ 145287.5p {vdd} 145337.5p 0 145912.5p 0 145962.5p {vdd} 146537.5p {vdd} 146587.5p 0 147162.5p 0
+ 147212.5p {vdd} 147787.5p {vdd} 147837.5p 0 148412.5p 0 148462.5p {vdd} 149037.5p {vdd} 149087.5p 0
+ 149662.5p 0 149712.5p {vdd})

* word timing
ven ensrc 0 pwl(0.0p 0 9567.5p 0 9607.5p {vdd} 16442.5p {vdd} 16482.5p 0 19567.5p 0 19607.5p {vdd}
+ 26442.5p {vdd} 26482.5p 0 29617.5p 0 29657.5p {vdd} 36492.5p {vdd} 36532.5p 0 39617.5p 0 39657.5p
+ {vdd} 46492.5p {vdd} 46532.5p 0 49667.5p 0 49707.5p {vdd} 56542.5p {vdd} 56582.5p 0 59667.5p 0
+ 59707.5p {vdd} 66542.5p {vdd} 66582.5p 0 69717.5p 0 69757.5p {vdd} 76592.5p {vdd} 76632.5p 0
+ 79717.5p 0 79757.5p {vdd} 86592.5p {vdd} 86632.5p 0 89767.5p 0 89807.5p {vdd} 96642.5p {vdd}
+ 96682.5p 0 99767.5p 0 99807.5p {vdd} 106642.5p {vdd} 106682.5p 0 109717.5p 0 109757.5p {vdd}
+ 116592.5p {vdd} 116632.5p 0 119667.5p 0 119707.5p {vdd} 126542.5p {vdd} 126582.5p 0 129617.5p 0
+ 129657.5p {vdd} 136492.5p {vdd} 136532.5p 0 139667.5p 0 139707.5p {vdd} 146542.5p {vdd} 146582.5p
+ 0) td={timer}
vrst rstsrc 0 pwl(0.0p {vdd} 9567.5p {vdd} 9607.5p 0 18962.5p 0 19002.5p {vdd} 19567.5p {vdd}
+ 19607.5p 0 28962.5p 0 29002.5p {vdd} 29567.5p {vdd} 29607.5p 0 39012.5p 0 39052.5p {vdd} 39617.5p
+ {vdd} 39657.5p 0 49012.5p 0 49052.5p {vdd} 49617.5p {vdd} 49657.5p 0 59062.5p 0 59102.5p {vdd}
+ 59667.5p {vdd} 59707.5p 0 69062.5p 0 69102.5p {vdd} 69667.5p {vdd} 69707.5p 0 79112.5p 0 79152.5p
+ {vdd} 79717.5p {vdd} 79757.5p 0 89112.5p 0 89152.5p {vdd} 89717.5p {vdd} 89757.5p 0 99162.5p 0
+ 99202.5p {vdd} 99767.5p {vdd} 99807.5p 0 109162.5p 0 109202.5p {vdd} 109767.5p {vdd} 109807.5p 0
+ 119112.5p 0 119152.5p {vdd} 119717.5p {vdd} 119757.5p 0 129062.5p 0 129102.5p {vdd} 129667.5p {vdd}
+ 129707.5p 0 139012.5p 0 139052.5p {vdd} 139617.5p {vdd} 139657.5p 0 149062.5p 0 149102.5p {vdd}
+ 149667.5p {vdd} 149707.5p 0) td={timer}
vcmp cmpsrc 0 pwl(0.0p 0 18942.5p 0 18982.5p {vdd} 19255.0p {vdd} 19295.0p 0 28942.5p 0 28982.5p
+ {vdd} 29255.0p {vdd} 29295.0p 0 38992.5p 0 39032.5p {vdd} 39305.0p {vdd} 39345.0p 0 48992.5p 0
+ 49032.5p {vdd} 49305.0p {vdd} 49345.0p 0 59042.5p 0 59082.5p {vdd} 59355.0p {vdd} 59395.0p 0
+ 69042.5p 0 69082.5p {vdd} 69355.0p {vdd} 69395.0p 0 79092.5p 0 79132.5p {vdd} 79405.0p {vdd}
+ 79445.0p 0 89092.5p 0 89132.5p {vdd} 89405.0p {vdd} 89445.0p 0 99142.5p 0 99182.5p {vdd} 99455.0p
+ {vdd} 99495.0p 0 109142.5p 0 109182.5p {vdd} 109455.0p {vdd} 109495.0p 0 119092.5p 0 119132.5p
+ {vdd} 119405.0p {vdd} 119445.0p 0 129042.5p 0 129082.5p {vdd} 129355.0p {vdd} 129395.0p 0 138992.5p
+ 0 139032.5p {vdd} 139305.0p {vdd} 139345.0p 0 149042.5p 0 149082.5p {vdd} 149355.0p {vdd} 149395.0p
+ 0) td={timer}

* data through a 40 ohm source and the stand-in of rx_amp's output inverters
rdata datasrc datain 40
xdata1 databuf datain vdd 0 sg13g2_inv_1
xdata2 d databuf vdd 0 sg13g2_inv_4
xwd d 0 cparasitic C=10f

* complementary clock through the stand-in of the phase-trim dsk_delay drivers
rclk clksrc clkin 50
rclkb clkbsrc clkbin 50
xclk1 clkn clkin vdd 0 sg13g2_inv_2
xclk2 clk clkn vdd 0 sg13g2_inv_4
xclkb1 clkbn clkbin vdd 0 sg13g2_inv_2
xclkb2 clkb clkbn vdd 0 sg13g2_inv_4
xwclk clk 0 cparasitic C=8f
xwclkb clkb 0 cparasitic C=8f

* pd_timer stand-in: two kit inverters after each source
ren ensrc enin 50
rrst rstsrc rstin 50
rcmp cmpsrc cmpin 50
xen1 enn enin vdd 0 sg13g2_inv_1
xen2 en enn vdd 0 sg13g2_inv_1
xrst1 rstn rstin vdd 0 sg13g2_inv_1
xrst2 rst rstn vdd 0 sg13g2_inv_1
xcmp1 cmpn cmpin vdd 0 sg13g2_inv_1
xcmp2 cmp cmpn vdd 0 sg13g2_inv_2

xcore vddpd 0 d clk clkb en rst vrefpd vint pd_core

.control
set num_threads=1
save vdd d clk clkb vint vrefpd vddpd#branch
tran 5p 150n
let half = mean(v(vdd))/2
let dv = v(vint) - v(vrefpd)

meas tran v0 find dv at=8806.2p
meas tran v1 find dv at=18806.2p
meas tran d1 when v(d)=half rise=1 from=12187.5p
meas tran c1 when v(clk)=half rise=1 from=d1
meas tran high1 max dv from=11775.0p to=16150.0p
meas tran low1 min dv from=11775.0p to=16150.0p
meas tran r1 find dv at=20056.2p
meas tran v2 find dv at=28806.2p
meas tran d2 when v(d)=half fall=1 from=22812.5p
meas tran c2 when v(clkb)=half rise=1 from=d2
meas tran high2 max dv from=22400.0p to=26775.0p
meas tran low2 min dv from=22400.0p to=26775.0p
meas tran r2 find dv at=30106.2p
meas tran v3 find dv at=38856.2p
meas tran d3 when v(d)=half rise=1 from=32187.5p
meas tran c3 when v(clk)=half rise=1 from=d3
meas tran high3 max dv from=31825.0p to=36200.0p
meas tran low3 min dv from=31825.0p to=36200.0p
meas tran r3 find dv at=40106.2p
meas tran v4 find dv at=48856.2p
meas tran d4 when v(d)=half fall=1 from=42812.5p
meas tran c4 when v(clkb)=half rise=1 from=d4
meas tran high4 max dv from=42450.0p to=46825.0p
meas tran low4 min dv from=42450.0p to=46825.0p
meas tran r4 find dv at=50156.2p
meas tran v5 find dv at=58906.2p
meas tran d5 when v(d)=half rise=1 from=52187.5p
meas tran c5 when v(clk)=half rise=1 from=d5
meas tran high5 max dv from=51875.0p to=56250.0p
meas tran low5 min dv from=51875.0p to=56250.0p
meas tran r5 find dv at=60156.2p
meas tran v6 find dv at=68906.2p
meas tran d6 when v(d)=half fall=1 from=62812.5p
meas tran c6 when v(clkb)=half rise=1 from=d6
meas tran high6 max dv from=62500.0p to=66875.0p
meas tran low6 min dv from=62500.0p to=66875.0p
meas tran r6 find dv at=70206.2p
meas tran v7 find dv at=78956.2p
meas tran d7 when v(d)=half rise=1 from=72187.5p
meas tran c7 when v(clk)=half rise=1 from=d7
meas tran high7 max dv from=71925.0p to=76300.0p
meas tran low7 min dv from=71925.0p to=76300.0p
meas tran r7 find dv at=80206.2p
meas tran v8 find dv at=88956.2p
meas tran d8 when v(d)=half fall=1 from=82812.5p
meas tran c8 when v(clkb)=half rise=1 from=d8
meas tran high8 max dv from=82550.0p to=86925.0p
meas tran low8 min dv from=82550.0p to=86925.0p
meas tran r8 find dv at=90256.2p
meas tran v9 find dv at=99006.2p
meas tran d9 when v(d)=half rise=1 from=92187.5p
meas tran c9 when v(clk)=half rise=1 from=d9
meas tran high9 max dv from=91975.0p to=96350.0p
meas tran low9 min dv from=91975.0p to=96350.0p
meas tran r9 find dv at=100256.2p
meas tran v10 find dv at=109006.2p
meas tran d10 when v(d)=half fall=1 from=102812.5p
meas tran c10 when v(clkb)=half rise=1 from=d10
meas tran high10 max dv from=102600.0p to=106975.0p
meas tran low10 min dv from=102600.0p to=106975.0p
meas tran r10 find dv at=110206.2p
meas tran v11 find dv at=118956.2p
meas tran v12 find dv at=128906.2p
meas tran v13 find dv at=138856.2p
meas tran v14 find dv at=148906.2p
meas tran current avg i(vddpd) from=10n to=150n

let shift = vector(5)
let isolated = vector(5)
let ripple = vector(5)
let residual = vector(5)
let dense = vector(3)
let dense_shift = vector(3)
let shift[0] = (c1 - d1 + c2 - d2)/2 - 312.5p
let isolated[0] = (v1 + v2)/2
let peaks = vector(4)
let peaks[0] = high1
let peaks[1] = low1
let peaks[2] = high2
let peaks[3] = low2
let ripple[0] = vecmax(abs(peaks))
let pair = vector(2)
let pair[0] = r1
let pair[1] = r2
let residual[0] = vecmax(abs(pair))
let shift[1] = (c3 - d3 + c4 - d4)/2 - 312.5p
let isolated[1] = (v3 + v4)/2
let peaks = vector(4)
let peaks[0] = high3
let peaks[1] = low3
let peaks[2] = high4
let peaks[3] = low4
let ripple[1] = vecmax(abs(peaks))
let pair = vector(2)
let pair[0] = r3
let pair[1] = r4
let residual[1] = vecmax(abs(pair))
let shift[2] = (c5 - d5 + c6 - d6)/2 - 312.5p
let isolated[2] = (v5 + v6)/2
let peaks = vector(4)
let peaks[0] = high5
let peaks[1] = low5
let peaks[2] = high6
let peaks[3] = low6
let ripple[2] = vecmax(abs(peaks))
let pair = vector(2)
let pair[0] = r5
let pair[1] = r6
let residual[2] = vecmax(abs(pair))
let shift[3] = (c7 - d7 + c8 - d8)/2 - 312.5p
let isolated[3] = (v7 + v8)/2
let peaks = vector(4)
let peaks[0] = high7
let peaks[1] = low7
let peaks[2] = high8
let peaks[3] = low8
let ripple[3] = vecmax(abs(peaks))
let pair = vector(2)
let pair[0] = r7
let pair[1] = r8
let residual[3] = vecmax(abs(pair))
let shift[4] = (c9 - d9 + c10 - d10)/2 - 312.5p
let isolated[4] = (v9 + v10)/2
let peaks = vector(4)
let peaks[0] = high9
let peaks[1] = low9
let peaks[2] = high10
let peaks[3] = low10
let ripple[4] = vecmax(abs(peaks))
let pair = vector(2)
let pair[0] = r9
let pair[1] = r10
let residual[4] = vecmax(abs(pair))
let dense[0] = v11/6
let dense_shift[0] = 50p + (shift[2] - 0p)
let dense[1] = v12/6
let dense_shift[1] = 0p + (shift[2] - 0p)
let dense[2] = v13/6
let dense_shift[2] = -50p + (shift[2] - 0p)
let blanked = abs(v14)

* straight-line fits against the phase error at the pins
let gain = mean((shift - mean(shift))*(isolated - mean(isolated)))/mean((shift - mean(shift))^2)
let zero = mean(shift) - mean(isolated)/gain
let dense_gain = mean((dense_shift - mean(dense_shift))*(dense - mean(dense)))/mean((dense_shift - mean(dense_shift))^2)
let zero_dense = mean(dense_shift) - mean(dense)/dense_gain

let shift_ps = shift*1e12
let isolated_mv = isolated*1e3
let dense_mv = dense*1e3
let index = 0
while index < length(shift)
  let point_ps = shift_ps[index]
  let point_mv = isolated_mv[index]
  echo "isolated: phase $&point_ps ps, vint $&point_mv mV"
  let index = index + 1
end
let index = 0
while index < length(dense)
  let dense_ps = dense_shift[index]*1e12
  let point_mv = dense_mv[index]
  echo "dense: phase $&dense_ps ps, vint per transition $&point_mv mV"
  let index = index + 1
end
let gain_mv_per_ps = gain*1e-9
let zero_ps = zero*1e12
let zero_dense_ps = zero_dense*1e12
let ripple_mv = ripple[2]*1e3
let blanked_mv = blanked*1e3
let reset_residual_mv = vecmax(residual)*1e3
let idd_ua = -current*1e6
echo "gain_mv_per_ps = $&gain_mv_per_ps"
echo "zero_ps = $&zero_ps"
echo "zero_dense_ps = $&zero_dense_ps"
echo "ripple_mv = $&ripple_mv"
echo "blanked_mv = $&blanked_mv"
echo "reset_residual_mv = $&reset_residual_mv"
echo "idd_ua = $&idd_ua"
.endc
.end

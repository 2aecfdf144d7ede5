/* written by unwound-rc characterise: sg13g2_nand2_1 at fast_1p32V_m40C */
cell (sg13g2_nand2_1) {
  area : 7.2576;
  pin (Y) {
    direction : output;
    function : "!(A*B)";
    max_capacitance : 0.3;
    timing () {
      related_pin : "A";
      timing_sense : negative_unate;
      timing_type : combinational;
      cell_rise (delay_template_19x20) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0017, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.01646363, 0.01779819, 0.01912291, 0.02174119, 0.02432284, 0.02687708, 0.03192833, 0.03693018, 0.04685365, 0.05672018, 0.07042062, 0.08409396, 0.1066785, 0.129232, 0.1669821, 0.2047372, 0.267634, 0.3304975, 0.4353303, 0.5401279", \
          "0.01956596, 0.02131184, 0.02289166, 0.02556989, 0.02813529, 0.03068378, 0.03573747, 0.04075006, 0.05069513, 0.0605839, 0.07430404, 0.08798615, 0.1105879, 0.1331638, 0.1709366, 0.2086698, 0.2715872, 0.3344843, 0.4392822, 0.5440809", \
          "0.02191274, 0.02397042, 0.02583506, 0.02914058, 0.03201907, 0.03455633, 0.03960027, 0.04461286, 0.05456692, 0.06446319, 0.0781942, 0.0918945, 0.114509, 0.1370926, 0.174876, 0.2126335, 0.2755461, 0.3384442, 0.4432167, 0.5480497", \
          "0.02554679, 0.02812221, 0.03046521, 0.03463245, 0.03829264, 0.0415839, 0.04737945, 0.05242258, 0.06237567, 0.0722782, 0.08602436, 0.09972995, 0.1223656, 0.1449562, 0.1827519, 0.2205163, 0.2834381, 0.3463538, 0.451161, 0.555941", \
          "0.02835192, 0.03134963, 0.03408703, 0.03897503, 0.04328241, 0.04716228, 0.05399814, 0.05995945, 0.07023983, 0.0801452, 0.09388939, 0.1076012, 0.1302429, 0.1528441, 0.1906544, 0.2284141, 0.2913349, 0.3542385, 0.4591005, 0.5639002", \
          "0.03065103, 0.03401156, 0.03708636, 0.042596, 0.04746734, 0.05186551, 0.05962727, 0.06640067, 0.07800582, 0.08803863, 0.1017889, 0.1155053, 0.1381474, 0.1607529, 0.1985599, 0.2363465, 0.299265, 0.3621821, 0.467029, 0.5718283", \
          "0.03426679, 0.03823768, 0.04187912, 0.04842624, 0.05424487, 0.05952087, 0.06887197, 0.07705719, 0.09109708, 0.1030635, 0.1175063, 0.131232, 0.1538786, 0.1764728, 0.2142967, 0.2520605, 0.3150133, 0.3779374, 0.4827716, 0.5875348", \
          "0.03707135, 0.04155428, 0.04567384, 0.05309773, 0.05971031, 0.06572274, 0.07642262, 0.08582277, 0.1019895, 0.1157842, 0.1324185, 0.1469792, 0.16964, 0.1922515, 0.2300666, 0.267831, 0.3307765, 0.3937008, 0.4984986, 0.6033504", \
          "0.04122786, 0.04657076, 0.05148835, 0.06037082, 0.0683122, 0.07555364, 0.08849496, 0.09992664, 0.1197187, 0.1366774, 0.1571594, 0.1750973, 0.2009927, 0.2239608, 0.2617925, 0.2995645, 0.3624832, 0.4253953, 0.5302127, 0.6350383", \
          "0.04415501, 0.05021518, 0.05579874, 0.06589708, 0.07494332, 0.08320269, 0.09800245, 0.1111198, 0.133928, 0.15357, 0.177365, 0.1982347, 0.228359, 0.2546724, 0.2935528, 0.3313467, 0.3942761, 0.4571706, 0.5619698, 0.6667115", \
          "0.04629039, 0.05297714, 0.05914166, 0.07030382, 0.08031317, 0.08946262, 0.1058868, 0.1204682, 0.145888, 0.167868, 0.1945878, 0.2180825, 0.252028, 0.2816738, 0.3248598, 0.3631923, 0.4261354, 0.4890409, 0.5938184, 0.6985837", \
          "0.04786105, 0.05511042, 0.061793, 0.07390895, 0.08477703, 0.09472891, 0.112591, 0.1284833, 0.1562423, 0.1803055, 0.2096445, 0.2355068, 0.2729317, 0.3056419, 0.3532861, 0.3947854, 0.4580004, 0.5209246, 0.6256958, 0.730441", \
          "0.04981429, 0.05804073, 0.06563641, 0.07941996, 0.09180283, 0.1031421, 0.1235459, 0.1417333, 0.1735764, 0.2012721, 0.2351723, 0.2651843, 0.3087923, 0.3470153, 0.4027267, 0.4512274, 0.5214272, 0.5846865, 0.6894857, 0.7942485", \
          "0.05065307, 0.05972286, 0.0681119, 0.0833332, 0.09702683, 0.1095907, 0.1321866, 0.1523549, 0.187744, 0.2185767, 0.25642, 0.2900071, 0.3389832, 0.3820489, 0.4449528, 0.4997553, 0.5790384, 0.6480088, 0.7532617, 0.8580401", \
          "0.05071708, 0.06053386, 0.06962214, 0.08613369, 0.1009954, 0.1146309, 0.1392049, 0.1611605, 0.1996888, 0.2333461, 0.2746789, 0.3114501, 0.3652099, 0.4126034, 0.4820012, 0.542569, 0.6302092, 0.706403, 0.8169319, 0.921825", \
          "0.04923058, 0.06034727, 0.07064653, 0.08940174, 0.1063111, 0.1218281, 0.1498418, 0.1749053, 0.2189546, 0.2574864, 0.3049635, 0.3472806, 0.4093399, 0.4642791, 0.5450895, 0.61588, 0.7185621, 0.8078683, 0.9369252, 1.049139", \
          "0.04627435, 0.05849202, 0.06982674, 0.0904972, 0.1091589, 0.1263229, 0.1573047, 0.185044, 0.2339079, 0.2766914, 0.3294483, 0.3765679, 0.4458119, 0.5072273, 0.597873, 0.6775809, 0.7935259, 0.8945749, 1.040599, 1.167454", \
          "0.0423089, 0.05549, 0.06774465, 0.09009917, 0.1103098, 0.1289198, 0.1625499, 0.1926952, 0.245819, 0.2923992, 0.3498879, 0.4012679, 0.476887, 0.5441018, 0.6434844, 0.7310674, 0.8589073, 0.9705708, 1.132163, 1.272514", \
          "0.03232435, 0.04713307, 0.06093118, 0.08618528, 0.1090852, 0.1301901, 0.1684436, 0.2027243, 0.2633049, 0.3165193, 0.3822643, 0.4411289, 0.5278827, 0.6051654, 0.7197239, 0.8210789, 0.9695977, 1.099908, 1.28919, 1.453899" \
        );
      }
      rise_transition (delay_template_19x20) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0017, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.009953265, 0.01138604, 0.01291462, 0.01616322, 0.01965288, 0.02323901, 0.0304137, 0.03758256, 0.05193389, 0.06628114, 0.0862783, 0.1062499, 0.1393172, 0.1723647, 0.2277463, 0.2830872, 0.3753057, 0.4677906, 0.6214461, 0.7753006", \
          "0.01248258, 0.01359491, 0.01484222, 0.01760532, 0.02061192, 0.0238, 0.03050109, 0.03758734, 0.05192581, 0.06628371, 0.08626754, 0.1062647, 0.1393263, 0.172378, 0.2277536, 0.2831403, 0.3753202, 0.467569, 0.6217207, 0.7750018", \
          "0.01511722, 0.01641798, 0.01742038, 0.0197744, 0.02243652, 0.02529827, 0.03146436, 0.03803601, 0.05193518, 0.06628929, 0.08627153, 0.1062644, 0.1393231, 0.1723818, 0.227736, 0.2830216, 0.3754184, 0.4675756, 0.6216962, 0.774952", \
          "0.01925071, 0.02087891, 0.02237465, 0.02508401, 0.0273295, 0.02968821, 0.03495113, 0.04072961, 0.05327576, 0.06668528, 0.08626214, 0.1062655, 0.1393157, 0.1723475, 0.2277595, 0.2831423, 0.3753672, 0.4675515, 0.6213418, 0.7753688", \
          "0.02287352, 0.0247818, 0.0265239, 0.02966138, 0.03246111, 0.03502715, 0.03962118, 0.0447449, 0.05616297, 0.06862159, 0.08704961, 0.1063568, 0.1392973, 0.1723577, 0.2277475, 0.283143, 0.3754375, 0.4678001, 0.621632, 0.7749751", \
          "0.02614928, 0.02830596, 0.03027904, 0.03380607, 0.03695381, 0.03981416, 0.04495378, 0.04955363, 0.06002095, 0.07162204, 0.08903917, 0.1074488, 0.1393664, 0.1723807, 0.2277611, 0.2830916, 0.3754601, 0.4677198, 0.6215795, 0.7757199", \
          "0.03199208, 0.03456773, 0.03692326, 0.0411682, 0.04492558, 0.04833882, 0.05441965, 0.05981904, 0.06936392, 0.07956672, 0.09520592, 0.1121068, 0.1418034, 0.1730672, 0.227751, 0.2831361, 0.3753136, 0.4676176, 0.621375, 0.7754589", \
          "0.03726007, 0.04018837, 0.04287736, 0.04771691, 0.05201921, 0.05593371, 0.06286395, 0.06900597, 0.07971476, 0.08917042, 0.1034069, 0.1189576, 0.146701, 0.1762947, 0.228544, 0.283144, 0.3754593, 0.4675335, 0.6217007, 0.7751624", \
          "0.04674241, 0.05029145, 0.05353686, 0.05939647, 0.06460868, 0.06934607, 0.0778207, 0.08529182, 0.09821298, 0.1093821, 0.1231243, 0.1366333, 0.1611518, 0.1877769, 0.2357228, 0.2866172, 0.3756681, 0.4676997, 0.6212801, 0.7755018", \
          "0.05529483, 0.05936951, 0.06309783, 0.06982469, 0.0758039, 0.0812724, 0.09100864, 0.0996242, 0.1145522, 0.1274082, 0.1431049, 0.1571419, 0.1793136, 0.2035806, 0.2478312, 0.2954313, 0.3795879, 0.468242, 0.6216745, 0.7754223", \
          "0.06324661, 0.06778798, 0.07195947, 0.07946146, 0.08614325, 0.09222208, 0.1030804, 0.112684, 0.1294049, 0.1437771, 0.1613371, 0.176853, 0.1996877, 0.2220557, 0.2632299, 0.3078309, 0.3880552, 0.4727996, 0.6218966, 0.7757329", \
          "0.07075785, 0.07572376, 0.08028295, 0.08848463, 0.09580114, 0.1024513, 0.1143247, 0.1248262, 0.1431511, 0.1589335, 0.1781896, 0.1951516, 0.22012, 0.2422769, 0.2807987, 0.322948, 0.399276, 0.4807839, 0.6245381, 0.7750817", \
          "0.08482038, 0.0905134, 0.09578514, 0.1052506, 0.113666, 0.1213541, 0.1350503, 0.1471705, 0.1683264, 0.1865933, 0.2089178, 0.228551, 0.2573726, 0.2826841, 0.3203849, 0.3585227, 0.4281493, 0.5036991, 0.6390093, 0.7820122", \
          "0.09796668, 0.1043179, 0.110196, 0.1207656, 0.1301986, 0.1387863, 0.1540933, 0.1676846, 0.1912924, 0.2117072, 0.2367374, 0.2587932, 0.2911169, 0.3192974, 0.3612821, 0.3985356, 0.4628917, 0.5332628, 0.6603085, 0.7968918", \
          "0.1105023, 0.1174249, 0.1238434, 0.1354001, 0.1457175, 0.1551329, 0.1719449, 0.186801, 0.2126533, 0.2351062, 0.2625197, 0.2867691, 0.3221378, 0.3533815, 0.3992508, 0.4396389, 0.5014176, 0.5674353, 0.6876386, 0.818075", \
          "0.1342772, 0.1421932, 0.1495397, 0.1628284, 0.1747489, 0.1856117, 0.2049898, 0.2222075, 0.2520712, 0.2779484, 0.309755, 0.3378953, 0.3789784, 0.4150531, 0.4685142, 0.5149738, 0.5834639, 0.645256, 0.7543178, 0.8728957", \
          "0.1568656, 0.1656104, 0.1737626, 0.1885547, 0.2018347, 0.2139583, 0.2356538, 0.2549029, 0.2883958, 0.3173514, 0.3528228, 0.3842595, 0.4303271, 0.4709682, 0.5306591, 0.5834082, 0.6597705, 0.727326, 0.8308644, 0.9407976", \
          "0.1786391, 0.1881107, 0.1969325, 0.2130559, 0.2275467, 0.2408208, 0.2645369, 0.2856349, 0.322339, 0.3541832, 0.3931399, 0.4274841, 0.4781438, 0.5227727, 0.5886627, 0.6461858, 0.7304139, 0.8043159, 0.9124717, 1.016372", \
          "0.2207248, 0.2312896, 0.2412951, 0.2595721, 0.2761847, 0.2913704, 0.3187577, 0.3430868, 0.3855278, 0.4223837, 0.4673872, 0.5072211, 0.5657119, 0.6172024, 0.6936744, 0.7605814, 0.8587411, 0.9445364, 1.069223, 1.180018" \
        );
      }
      cell_fall (delay_template_19x20) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0017, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.02157609, 0.02371408, 0.02582953, 0.03000224, 0.03411501, 0.03818367, 0.04623023, 0.05419918, 0.07000972, 0.085737, 0.1075632, 0.1293538, 0.1653392, 0.2012851, 0.2614591, 0.3215908, 0.4218226, 0.522019, 0.6889903, 0.8559595", \
          "0.02504862, 0.0271278, 0.0292024, 0.03332725, 0.03741991, 0.04148375, 0.04954055, 0.05752836, 0.07338341, 0.08914281, 0.1110089, 0.1328231, 0.1688362, 0.2048099, 0.264996, 0.3251413, 0.4253863, 0.5255911, 0.69259, 0.8595692", \
          "0.0280982, 0.03057644, 0.03276628, 0.03683186, 0.04088801, 0.04492888, 0.05296717, 0.06095272, 0.076821, 0.09259488, 0.1144872, 0.1363158, 0.1723501, 0.2083455, 0.2685498, 0.3287164, 0.4289656, 0.5292145, 0.6961941, 0.8631798", \
          "0.03283307, 0.03583744, 0.0386044, 0.04361103, 0.0481009, 0.05208807, 0.06005391, 0.06800361, 0.08384456, 0.0996246, 0.1215271, 0.1433815, 0.1794436, 0.2154547, 0.2756896, 0.3358782, 0.4361465, 0.5363824, 0.7034019, 0.8703674", \
          "0.0367221, 0.04016806, 0.04334504, 0.04909351, 0.05424364, 0.05895557, 0.06733969, 0.0752366, 0.0910192, 0.1067714, 0.1286639, 0.1505151, 0.1865828, 0.2226056, 0.2828524, 0.3430584, 0.4433416, 0.5435814, 0.7106192, 0.8775928", \
          "0.0400901, 0.04391097, 0.04744091, 0.05383906, 0.05957467, 0.06481899, 0.07424213, 0.0825885, 0.0983011, 0.1140106, 0.1358757, 0.1577107, 0.1937794, 0.2297962, 0.2900494, 0.3502444, 0.4505599, 0.5508011, 0.7178415, 0.8849057", \
          "0.04582447, 0.05025792, 0.05436695, 0.06184457, 0.06857208, 0.07473295, 0.08580384, 0.09566157, 0.1129655, 0.1285856, 0.1503608, 0.1721471, 0.2081681, 0.2441543, 0.3043948, 0.3646093, 0.4648868, 0.5651407, 0.7322001, 0.8991944", \
          "0.05075718, 0.05569729, 0.0602842, 0.06864517, 0.0761933, 0.0831279, 0.09561353, 0.106737, 0.1262404, 0.1432843, 0.1650249, 0.1867402, 0.2226915, 0.2586409, 0.3188421, 0.379024, 0.4792914, 0.5795496, 0.746603, 0.9136104", \
          "0.05921987, 0.06500373, 0.07037338, 0.0801856, 0.08906804, 0.09724997, 0.112062, 0.1253249, 0.1486189, 0.1689473, 0.1939851, 0.2163748, 0.2521464, 0.2879848, 0.3480467, 0.4081543, 0.5083613, 0.6085544, 0.7755934, 0.9425904", \
          "0.06647254, 0.07296226, 0.07898449, 0.08999244, 0.0999688, 0.1091668, 0.125857, 0.1408544, 0.1673173, 0.1904615, 0.2189567, 0.2443947, 0.281902, 0.3176054, 0.3775008, 0.4374977, 0.5375732, 0.6377371, 0.8046739, 0.9716387", \
          "0.07295541, 0.08005705, 0.08665533, 0.09870683, 0.1096327, 0.1197103, 0.138012, 0.1544897, 0.1836528, 0.2092639, 0.2408301, 0.2690073, 0.3104705, 0.3474829, 0.4072297, 0.4670834, 0.567027, 0.6670565, 0.8338959, 1.000809", \
          "0.07887611, 0.08652832, 0.09363892, 0.106627, 0.1183997, 0.1292685, 0.1490026, 0.1667859, 0.1983279, 0.2260889, 0.2604251, 0.2910923, 0.3361946, 0.3763722, 0.4370947, 0.4968265, 0.5966062, 0.6965235, 0.8632281, 1.030052", \
          "0.0895346, 0.09815066, 0.106156, 0.1207861, 0.1340563, 0.1462951, 0.1685367, 0.1885934, 0.2242102, 0.255694, 0.2947985, 0.3298203, 0.3814278, 0.42736, 0.4955991, 0.5566309, 0.6560574, 0.7557467, 0.9221576, 1.088783", \
          "0.09908325, 0.1085286, 0.1173027, 0.1333596, 0.147922, 0.1613598, 0.1857838, 0.2077901, 0.2469194, 0.2815495, 0.3246552, 0.3634264, 0.4207026, 0.4717315, 0.547482, 0.614762, 0.7158338, 0.8152572, 0.9813341, 1.147734", \
          "0.1078517, 0.1180318, 0.1275072, 0.1448259, 0.160538, 0.1750411, 0.2014136, 0.2251795, 0.2674376, 0.3048533, 0.3514834, 0.3935192, 0.4557578, 0.5113599, 0.5939692, 0.6672704, 0.7755565, 0.8750461, 1.040798, 1.206937", \
          "0.1237907, 0.1352497, 0.1459125, 0.165439, 0.1831656, 0.1995386, 0.2293055, 0.2561405, 0.3038902, 0.3461435, 0.3988552, 0.4464596, 0.5172384, 0.5807031, 0.6753577, 0.7594253, 0.8834287, 0.9934012, 1.160318, 1.325948", \
          "0.1382755, 0.1508034, 0.1624839, 0.183906, 0.2033525, 0.2213442, 0.2540361, 0.2835515, 0.3360209, 0.3825031, 0.4404722, 0.4928583, 0.5708413, 0.640948, 0.745901, 0.8393593, 0.9773135, 1.099546, 1.279944, 1.445618", \
          "0.1517463, 0.1652235, 0.1778027, 0.2008743, 0.2218573, 0.2412635, 0.2765793, 0.3084715, 0.3651538, 0.4154139, 0.4780549, 0.5346879, 0.6189964, 0.6949421, 0.8088573, 0.9105914, 1.061118, 1.194573, 1.391164, 1.565657", \
          "0.1766412, 0.1917278, 0.2058255, 0.2317631, 0.2553657, 0.277237, 0.3170825, 0.3530686, 0.4171749, 0.4739469, 0.5447967, 0.6088253, 0.7042177, 0.7902233, 0.9194041, 1.035358, 1.207576, 1.360722, 1.586428, 1.786302" \
        );
      }
      fall_transition (delay_template_19x20) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0017, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.01355385, 0.01622547, 0.01889408, 0.02421768, 0.02953568, 0.03485023, 0.04547304, 0.05609187, 0.07733553, 0.09857858, 0.1281442, 0.1577383, 0.2066623, 0.2555877, 0.3374638, 0.419423, 0.555933, 0.6923786, 0.9200202, 1.147582", \
          "0.01511266, 0.01729142, 0.01957971, 0.02439911, 0.02952704, 0.03484545, 0.04547369, 0.05609851, 0.07733884, 0.09857917, 0.1281543, 0.157719, 0.2066616, 0.2555528, 0.3374569, 0.4194431, 0.5559407, 0.6924576, 0.9200291, 1.147597", \
          "0.01730991, 0.01922248, 0.02126845, 0.02565605, 0.0303309, 0.03520907, 0.04546927, 0.0560944, 0.07734059, 0.09856891, 0.1281556, 0.1577437, 0.2066609, 0.2555512, 0.3374725, 0.4194361, 0.5559406, 0.6924608, 0.9199545, 1.147558", \
          "0.02168429, 0.02395625, 0.02577004, 0.02946856, 0.03352168, 0.03783762, 0.0470361, 0.0567735, 0.07732996, 0.09857955, 0.1281554, 0.157735, 0.2066516, 0.2555734, 0.3374941, 0.4193651, 0.5558721, 0.6924991, 0.9198854, 1.147573", \
          "0.02509766, 0.02761194, 0.02995058, 0.03419753, 0.03778678, 0.04165582, 0.05003367, 0.05903804, 0.07831475, 0.09867909, 0.1281619, 0.157744, 0.2066582, 0.2555524, 0.3374964, 0.4193655, 0.5558722, 0.6924671, 0.919895, 1.14757", \
          "0.02823019, 0.0309865, 0.03354078, 0.03821077, 0.0424805, 0.04613908, 0.05384665, 0.06223481, 0.08040412, 0.09983422, 0.1282701, 0.1577385, 0.2066729, 0.2555539, 0.3374775, 0.4194416, 0.5559102, 0.6924215, 0.9199395, 1.147627", \
          "0.03382424, 0.03701126, 0.03996564, 0.0453283, 0.05018057, 0.05466477, 0.06279047, 0.07023282, 0.08657692, 0.1043847, 0.1308654, 0.158671, 0.2066555, 0.2555848, 0.3375162, 0.4193928, 0.5559504, 0.6924805, 0.9200265, 1.147571", \
          "0.03887339, 0.0424261, 0.04571088, 0.05170242, 0.05710284, 0.06207427, 0.07110719, 0.07933199, 0.0944584, 0.1109271, 0.1357047, 0.1620274, 0.2078484, 0.2555898, 0.3374818, 0.4193918, 0.5559444, 0.6924728, 0.920023, 1.147488", \
          "0.04803523, 0.05218094, 0.05602679, 0.06303391, 0.06938959, 0.07522711, 0.08580722, 0.09530858, 0.1122877, 0.1274251, 0.1495077, 0.1732747, 0.2153553, 0.2598648, 0.3381298, 0.419439, 0.55591, 0.6924758, 0.9199937, 1.147473", \
          "0.05636065, 0.06101439, 0.06533251, 0.0731884, 0.08030327, 0.08686855, 0.09875937, 0.1094626, 0.1284127, 0.14522, 0.1664933, 0.1883171, 0.2272643, 0.2689988, 0.343116, 0.4209309, 0.5559765, 0.6924359, 0.919988, 1.147444", \
          "0.064143, 0.06924671, 0.07397159, 0.08258587, 0.09036425, 0.09755761, 0.1105873, 0.1223451, 0.1431312, 0.1614473, 0.1844504, 0.2055541, 0.2420196, 0.281266, 0.3516916, 0.4263053, 0.5569637, 0.6925046, 0.9200348, 1.147469", \
          "0.07150683, 0.07705191, 0.08216259, 0.09144696, 0.09982733, 0.1075596, 0.1215689, 0.1342294, 0.1567113, 0.1764961, 0.2012386, 0.2237349, 0.2586387, 0.2958215, 0.3629794, 0.434693, 0.5608419, 0.6931243, 0.9200478, 1.147561", \
          "0.08536862, 0.09165934, 0.09745743, 0.1079535, 0.1174235, 0.1261246, 0.1419248, 0.156175, 0.1815459, 0.2039039, 0.231826, 0.2569636, 0.2946189, 0.3294671, 0.39106, 0.457533, 0.576101, 0.7014562, 0.9207907, 1.147608", \
          "0.09836945, 0.1053233, 0.1117232, 0.1233343, 0.1337396, 0.1433375, 0.1606306, 0.1762737, 0.204091, 0.2286881, 0.2594403, 0.2869229, 0.3281686, 0.3653778, 0.4240846, 0.4861962, 0.5981479, 0.7176126, 0.9280988, 1.148568", \
          "0.1107837, 0.1183281, 0.1252592, 0.137869, 0.1491889, 0.1595737, 0.1783004, 0.1951801, 0.2251402, 0.2517294, 0.2848997, 0.3147235, 0.3591673, 0.3990686, 0.4598816, 0.5189479, 0.6248762, 0.7388894, 0.9411904, 1.154959", \
          "0.1343739, 0.1429281, 0.1508405, 0.1651962, 0.1780783, 0.1898392, 0.2111428, 0.2301509, 0.2640811, 0.2938696, 0.3313875, 0.3652779, 0.4155781, 0.4607971, 0.528589, 0.5903786, 0.6886522, 0.7933134, 0.9815938, 1.182885", \
          "0.1568342, 0.1662744, 0.1750051, 0.1908303, 0.2051051, 0.2181566, 0.2416882, 0.2627464, 0.2999729, 0.3328721, 0.3739613, 0.4111347, 0.4666062, 0.5164243, 0.59124, 0.6583003, 0.7594301, 0.8581809, 1.034405, 1.224202", \
          "0.178525, 0.1887192, 0.1981783, 0.2153577, 0.2307981, 0.2449969, 0.2705159, 0.2933996, 0.3336132, 0.3693206, 0.4136301, 0.4538159, 0.513699, 0.5675744, 0.6486662, 0.7209913, 0.8295154, 0.9286661, 1.096104, 1.276668", \
          "0.2204374, 0.2318313, 0.2424535, 0.2619405, 0.279497, 0.2956298, 0.3247613, 0.3507602, 0.3966327, 0.4370097, 0.4872074, 0.5322129, 0.6000036, 0.6611096, 0.7528999, 0.8349079, 0.9580072, 1.068173, 1.234697, 1.400653" \
        );
      }
    }
    timing () {
      related_pin : "B";
      timing_sense : negative_unate;
      timing_type : combinational;
      cell_rise (delay_template_16x18) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.01895463, 0.02164697, 0.02427178, 0.02940442, 0.0344518, 0.03945293, 0.04937991, 0.05925417, 0.07296256, 0.08664341, 0.1092363, 0.1318079, 0.169575, 0.2073305, 0.270233, 0.3331198, 0.4379327, 0.5427277", \
          "0.02586281, 0.0291664, 0.03203568, 0.03716888, 0.04222558, 0.0472364, 0.05718328, 0.06707358, 0.0807993, 0.09449271, 0.1170995, 0.1396798, 0.1774633, 0.2152221, 0.2781316, 0.3410344, 0.4458303, 0.5506595", \
          "0.03078033, 0.03491631, 0.03854167, 0.04478146, 0.0500936, 0.05511507, 0.06506478, 0.07495748, 0.08868765, 0.1023848, 0.1249973, 0.1475861, 0.185373, 0.2231372, 0.2860479, 0.3489535, 0.4537729, 0.5585875", \
          "0.03467219, 0.03950468, 0.04375593, 0.05109037, 0.05737625, 0.06295056, 0.07298562, 0.08288083, 0.09661, 0.1103069, 0.1329211, 0.1555098, 0.1932975, 0.2310653, 0.2939846, 0.356878, 0.4617104, 0.5665143", \
          "0.03792214, 0.04335678, 0.04815442, 0.05645694, 0.06358399, 0.0699051, 0.08089901, 0.09082329, 0.1045549, 0.1182514, 0.1408629, 0.1634478, 0.2012375, 0.2389991, 0.3019228, 0.3648172, 0.4696481, 0.574458", \
          "0.04316797, 0.0496096, 0.05532572, 0.0652764, 0.07385904, 0.08148669, 0.09476609, 0.1062366, 0.1203467, 0.1340544, 0.1566637, 0.1792433, 0.2170243, 0.254781, 0.3176982, 0.3805935, 0.4854149, 0.5902279", \
          "0.04738286, 0.05466745, 0.06115429, 0.07249392, 0.08232037, 0.09107923, 0.1063578, 0.1195617, 0.1356383, 0.1498577, 0.1724926, 0.1950705, 0.2328418, 0.2705935, 0.3334977, 0.3963897, 0.5011879, 0.606004", \
          "0.0540008, 0.0626789, 0.07044037, 0.0840801, 0.09597549, 0.1066365, 0.1253325, 0.1415496, 0.1613158, 0.1787544, 0.2040859, 0.2268814, 0.2646622, 0.3023992, 0.365282, 0.428153, 0.532932, 0.6377287", \
          "0.05910078, 0.06892794, 0.07773718, 0.09327197, 0.1068706, 0.1191006, 0.1406474, 0.1594223, 0.1823726, 0.2026451, 0.2320854, 0.2579315, 0.296497, 0.3342513, 0.3971184, 0.4599696, 0.56472, 0.6694826", \
          "0.06670228, 0.0784132, 0.08893863, 0.107563, 0.1239412, 0.1387308, 0.1649329, 0.1879183, 0.2161905, 0.2412836, 0.2778184, 0.3099151, 0.3568596, 0.3978981, 0.4609726, 0.5238246, 0.6285378, 0.733255", \
          "0.072193, 0.0854537, 0.09738868, 0.1185445, 0.1371922, 0.1540696, 0.1840668, 0.2104876, 0.2431255, 0.27222, 0.3147575, 0.3522243, 0.4070785, 0.4550058, 0.5245771, 0.5876955, 0.6924249, 0.7970883", \
          "0.07959886, 0.09538865, 0.1096227, 0.1349026, 0.1572391, 0.1775015, 0.2136356, 0.245602, 0.2852874, 0.3208591, 0.3731924, 0.4195845, 0.4878398, 0.5476177, 0.6343914, 0.7100186, 0.8200167, 0.9248171", \
          "0.08417964, 0.1020399, 0.1181553, 0.1468144, 0.1721705, 0.1952005, 0.2363356, 0.2728104, 0.3182167, 0.3590442, 0.4193268, 0.4730063, 0.5523749, 0.6221774, 0.7237514, 0.8123359, 0.9406027, 1.052299", \
          "0.08701088, 0.1066458, 0.1243841, 0.1559553, 0.1839138, 0.2093282, 0.2547715, 0.2951197, 0.3454261, 0.3907427, 0.4578346, 0.5177453, 0.6066416, 0.6851352, 0.7997278, 0.899871, 1.044941, 1.171166", \
          "0.08863495, 0.1098408, 0.1290121, 0.1631652, 0.1934389, 0.2209685, 0.2702342, 0.314017, 0.3686672, 0.417957, 0.4910572, 0.556475, 0.6537725, 0.7399363, 0.8661646, 0.9767548, 1.137179, 1.276805", \
          "0.08942511, 0.11333, 0.1349789, 0.1736049, 0.2078857, 0.2390979, 0.2950059, 0.3447632, 0.4069475, 0.4631273, 0.5466072, 0.6215162, 0.7333091, 0.8327378, 0.9790752, 1.107974, 1.295675, 1.459373" \
        );
      }
      rise_transition (delay_template_16x18) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.01231031, 0.01562136, 0.01910056, 0.02629572, 0.03348469, 0.04067477, 0.05505233, 0.06942179, 0.08943252, 0.1094347, 0.1425129, 0.1755947, 0.2309668, 0.2863492, 0.3786388, 0.4709247, 0.6246401, 0.7786117", \
          "0.01654768, 0.01905613, 0.02181078, 0.02780926, 0.03424476, 0.04097524, 0.05506359, 0.06942173, 0.08943128, 0.1094373, 0.142507, 0.1755928, 0.2309715, 0.2863462, 0.3786417, 0.4708779, 0.6247434, 0.7784781", \
          "0.02106821, 0.02401938, 0.02651062, 0.03161822, 0.0372622, 0.04328995, 0.05614123, 0.06971853, 0.08943628, 0.1094392, 0.1425076, 0.1755972, 0.2309708, 0.2863398, 0.3786314, 0.470874, 0.6246008, 0.7784114", \
          "0.02494491, 0.02836215, 0.03135601, 0.03647771, 0.04150594, 0.04695253, 0.058763, 0.07144463, 0.09008012, 0.1095024, 0.1425152, 0.1755901, 0.2309727, 0.2863468, 0.3786099, 0.4709475, 0.6245784, 0.7785668", \
          "0.02845257, 0.03230706, 0.03566993, 0.0414705, 0.04644015, 0.05142415, 0.06234756, 0.0742244, 0.09188971, 0.1104703, 0.1425629, 0.1755965, 0.2309748, 0.2863222, 0.3786119, 0.4709464, 0.624577, 0.7782818", \
          "0.0346503, 0.03929088, 0.04332358, 0.05022119, 0.05615382, 0.06145052, 0.07121029, 0.08179152, 0.0977747, 0.1148622, 0.1448064, 0.1761943, 0.2309731, 0.2863093, 0.3786099, 0.4707831, 0.624553, 0.7783865", \
          "0.04015448, 0.045486, 0.05010403, 0.05802496, 0.06478074, 0.07077268, 0.08134503, 0.09101701, 0.1056547, 0.1214372, 0.1495009, 0.1792519, 0.2316939, 0.2863349, 0.3786374, 0.4708805, 0.6247035, 0.7783878", \
          "0.04989051, 0.05641178, 0.06208635, 0.07176522, 0.0800008, 0.08730714, 0.1000462, 0.1111179, 0.1247958, 0.1386303, 0.1635414, 0.1903884, 0.2386139, 0.2896243, 0.3788147, 0.4708921, 0.624668, 0.778551", \
          "0.05849045, 0.06604633, 0.07261008, 0.08382735, 0.09336467, 0.1018227, 0.116533, 0.1292423, 0.1448383, 0.1587432, 0.1813543, 0.2058729, 0.2504699, 0.2982696, 0.3827931, 0.4715513, 0.6246928, 0.7786181", \
          "0.0737579, 0.08306259, 0.09114099, 0.1049615, 0.1167491, 0.1271639, 0.1453208, 0.1609826, 0.1800701, 0.1970203, 0.221794, 0.2440053, 0.2829925, 0.3254369, 0.4018464, 0.4836099, 0.6277537, 0.7784255", \
          "0.08740027, 0.09817721, 0.1075388, 0.1235395, 0.1372125, 0.1493734, 0.1704575, 0.1886756, 0.2108773, 0.2303987, 0.2590671, 0.2842803, 0.3220732, 0.3605055, 0.4305366, 0.5062382, 0.6414259, 0.78479", \
          "0.1119267, 0.1251716, 0.1366663, 0.1563735, 0.1732057, 0.1881548, 0.214121, 0.2367634, 0.2642714, 0.2885342, 0.3238199, 0.3550444, 0.4010233, 0.4411924, 0.5031885, 0.5695354, 0.6902895, 0.8202181", \
          "0.1342528, 0.1495786, 0.1629067, 0.1856986, 0.2051819, 0.2224574, 0.2526602, 0.2788202, 0.3107441, 0.3391228, 0.3802287, 0.4165098, 0.4696573, 0.5167899, 0.5850733, 0.6468179, 0.7562586, 0.8755035", \
          "0.1551947, 0.1723806, 0.1872991, 0.2127984, 0.2346539, 0.254022, 0.2878017, 0.317129, 0.3529983, 0.3847505, 0.4309962, 0.4719572, 0.5316833, 0.5845598, 0.6609592, 0.7285193, 0.8322257, 0.9426805", \
          "0.1752205, 0.1940503, 0.2103804, 0.2383961, 0.2623332, 0.2835274, 0.3205972, 0.3527612, 0.3920497, 0.4269709, 0.4779204, 0.5230735, 0.5891018, 0.647078, 0.731707, 0.8056796, 0.9139941, 1.017929", \
          "0.213372, 0.2350094, 0.2539107, 0.2862271, 0.3139126, 0.3384767, 0.3813159, 0.4185161, 0.4641119, 0.5045267, 0.5637253, 0.6159731, 0.6928641, 0.7605231, 0.8588026, 0.9448567, 1.070134, 1.180729" \
        );
      }
      cell_fall (delay_template_16x18) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.02560356, 0.02980521, 0.03392275, 0.04201353, 0.04999583, 0.05791838, 0.07366671, 0.08935295, 0.1111484, 0.1329152, 0.1688748, 0.2048109, 0.2649594, 0.3250804, 0.4253013, 0.5254875, 0.692492, 0.8594276", \
          "0.03185179, 0.03607386, 0.04017339, 0.04827449, 0.05629278, 0.06425502, 0.08007669, 0.09581711, 0.1176659, 0.1394724, 0.1754817, 0.2114522, 0.2716301, 0.3317905, 0.4320169, 0.532229, 0.6992152, 0.8662016", \
          "0.0364922, 0.04150707, 0.04611462, 0.05439933, 0.06241613, 0.07038564, 0.08623385, 0.1020029, 0.1238926, 0.1457248, 0.1817729, 0.2177626, 0.2779755, 0.3381528, 0.4384037, 0.538627, 0.7056377, 0.8726275", \
          "0.04033641, 0.04593953, 0.05101484, 0.06022243, 0.06854381, 0.0765173, 0.09237734, 0.1081638, 0.1300701, 0.1519292, 0.1880001, 0.224007, 0.2842498, 0.3444423, 0.444701, 0.5449502, 0.7119987, 0.8790282", \
          "0.04360905, 0.04979797, 0.05534535, 0.06528684, 0.07429069, 0.08266133, 0.09853675, 0.1143292, 0.1362549, 0.1581229, 0.1942173, 0.230248, 0.2904991, 0.3506988, 0.4510014, 0.5512534, 0.7182968, 0.885346", \
          "0.04896441, 0.05625277, 0.06270402, 0.07407895, 0.08419709, 0.09352823, 0.1107133, 0.1266181, 0.1485653, 0.1704539, 0.2065702, 0.2426196, 0.3029142, 0.3631469, 0.4634574, 0.5637219, 0.7307778, 0.8977736", \
          "0.05334804, 0.06163151, 0.06891475, 0.08164192, 0.09283611, 0.1030595, 0.1216692, 0.1387287, 0.1609189, 0.1828206, 0.2189673, 0.2550344, 0.3153357, 0.3755819, 0.4759274, 0.5761937, 0.7432559, 0.9103035", \
          "0.06055274, 0.07054475, 0.07928061, 0.09442068, 0.1075915, 0.1194921, 0.1408385, 0.1600788, 0.1847102, 0.2076958, 0.2439329, 0.2800309, 0.3403728, 0.4006372, 0.5009993, 0.6012814, 0.7683859, 0.9354557", \
          "0.06665013, 0.07802971, 0.08797691, 0.1051773, 0.1200777, 0.1334783, 0.1573426, 0.1786414, 0.2056218, 0.2305414, 0.2688548, 0.305101, 0.3654714, 0.4257638, 0.5261266, 0.626446, 0.793522, 0.9605887", \
          "0.07734621, 0.09087653, 0.1027451, 0.1233072, 0.1411058, 0.1570664, 0.1853275, 0.2103336, 0.2416622, 0.2702355, 0.3135297, 0.3535347, 0.4158665, 0.476197, 0.5766113, 0.6769458, 0.8440323, 1.011132", \
          "0.08679768, 0.1020521, 0.1154595, 0.1387379, 0.1589163, 0.1770152, 0.2090126, 0.237232, 0.2724224, 0.3043265, 0.352259, 0.3961236, 0.4637594, 0.5266334, 0.6271807, 0.7275166, 0.894647, 1.06168", \
          "0.1029904, 0.1211383, 0.1371081, 0.1648656, 0.188958, 0.2105814, 0.2488042, 0.2824485, 0.3242585, 0.3619673, 0.4181878, 0.4691168, 0.546605, 0.6175913, 0.7267695, 0.8287734, 0.9959415, 1.162996", \
          "0.1167576, 0.1373134, 0.1554313, 0.1869557, 0.2143332, 0.2389106, 0.2823604, 0.3205895, 0.3680245, 0.4107014, 0.4741434, 0.5313587, 0.6178403, 0.6963661, 0.8159021, 0.926149, 1.097331, 1.264476", \
          "0.1289715, 0.1515993, 0.1715752, 0.206381, 0.2366382, 0.2638154, 0.3118591, 0.3541213, 0.4065257, 0.4536365, 0.5235134, 0.5863859, 0.681045, 0.766586, 0.89591, 1.014238, 1.196092, 1.365919", \
          "0.140101, 0.164559, 0.1861844, 0.2239155, 0.256749, 0.2862505, 0.3384249, 0.3843274, 0.4412376, 0.4923579, 0.5681143, 0.6361663, 0.738347, 0.830432, 0.9689815, 1.095034, 1.287465, 1.465533", \
          "0.1601188, 0.1877288, 0.2122119, 0.2550226, 0.2923462, 0.3259181, 0.3853555, 0.4376886, 0.5025609, 0.5608142, 0.6470539, 0.7243655, 0.840152, 0.9440545, 1.099611, 1.240129, 1.452592, 1.647153" \
        );
      }
      fall_transition (delay_template_16x18) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.01357809, 0.01890073, 0.02421939, 0.03485035, 0.04547598, 0.05609519, 0.07733944, 0.09857566, 0.1281594, 0.1577241, 0.2066493, 0.2555591, 0.3374995, 0.4194418, 0.5559354, 0.6924817, 0.9199108, 1.147569", \
          "0.01497513, 0.01974978, 0.02468302, 0.03489331, 0.04547801, 0.05609888, 0.07733964, 0.09857819, 0.1281555, 0.157728, 0.2066463, 0.2555805, 0.3374969, 0.4193761, 0.5559369, 0.6924024, 0.9200136, 1.14757", \
          "0.01786738, 0.02230435, 0.02681749, 0.03634373, 0.0462548, 0.05641003, 0.07734025, 0.0985726, 0.1281522, 0.1577324, 0.2066523, 0.2555586, 0.3374924, 0.4193987, 0.5559425, 0.6925, 0.9199552, 1.147564", \
          "0.02047317, 0.02529721, 0.02983542, 0.03867085, 0.04808077, 0.05782156, 0.07795434, 0.09863357, 0.128154, 0.1577353, 0.2066646, 0.2555765, 0.3374768, 0.419403, 0.5559486, 0.6923912, 0.9200589, 1.147627", \
          "0.02309795, 0.02807412, 0.03279674, 0.04164452, 0.05053213, 0.05986002, 0.07932301, 0.09946987, 0.1282683, 0.1577371, 0.2066692, 0.2555697, 0.337516, 0.4194352, 0.5558907, 0.692464, 0.9199163, 1.147652", \
          "0.02825282, 0.03353794, 0.03849081, 0.04782918, 0.05674342, 0.06527794, 0.08343392, 0.1025524, 0.1301925, 0.1585907, 0.2066585, 0.2555849, 0.3374563, 0.4193952, 0.5559531, 0.6924685, 0.9200279, 1.147577", \
          "0.03328631, 0.03885036, 0.04404072, 0.05373546, 0.06289649, 0.07174418, 0.08893259, 0.1070505, 0.1335423, 0.1610099, 0.2078131, 0.2557463, 0.3375243, 0.4194243, 0.5558975, 0.6924777, 0.9200344, 1.147539", \
          "0.04296506, 0.04902888, 0.0546531, 0.06507939, 0.07478913, 0.08406771, 0.1018675, 0.1189278, 0.1433039, 0.1689785, 0.2132977, 0.2592207, 0.3383803, 0.4193931, 0.5559085, 0.6924769, 0.920007, 1.147472", \
          "0.05197367, 0.05854069, 0.06459264, 0.07571665, 0.08601675, 0.09580056, 0.1142833, 0.1319899, 0.1557581, 0.1798068, 0.2218341, 0.2658463, 0.3423872, 0.4212067, 0.5559699, 0.6924177, 0.9200253, 1.147568", \
          "0.06798691, 0.07567477, 0.08266844, 0.09528971, 0.1067733, 0.1175325, 0.1376125, 0.156512, 0.1816248, 0.2058044, 0.2448521, 0.2853526, 0.3569901, 0.4317591, 0.5608926, 0.6936754, 0.9200592, 1.147463", \
          "0.08194628, 0.09076773, 0.09872577, 0.1129253, 0.1256547, 0.1374062, 0.1590933, 0.1792712, 0.2058313, 0.2310812, 0.2713386, 0.3102762, 0.3775056, 0.4484942, 0.5724013, 0.7009475, 0.9215831, 1.147601", \
          "0.1066285, 0.1173417, 0.1270339, 0.1441581, 0.1593271, 0.1731156, 0.198017, 0.220758, 0.2501122, 0.2777358, 0.320988, 0.3621266, 0.4284189, 0.4937992, 0.6083663, 0.7288583, 0.9386878, 1.155523", \
          "0.1290451, 0.1413012, 0.152395, 0.1720677, 0.1893724, 0.2050527, 0.2331451, 0.2583373, 0.2904015, 0.3203071, 0.3666846, 0.4102574, 0.4799356, 0.5465397, 0.6553325, 0.7689022, 0.9685519, 1.177088", \
          "0.1500395, 0.163603, 0.1759739, 0.197852, 0.2170734, 0.2344388, 0.2654127, 0.2930927, 0.3279681, 0.3599712, 0.4094153, 0.4556083, 0.5284137, 0.5974515, 0.7082496, 0.8168261, 1.007618, 1.208307", \
          "0.1700425, 0.1847984, 0.1982336, 0.2221572, 0.243121, 0.2621102, 0.2958405, 0.3256568, 0.3632231, 0.39738, 0.4497592, 0.4983184, 0.574512, 0.6461637, 0.7599288, 0.8698037, 1.053046, 1.246527", \
          "0.2080271, 0.2246855, 0.2400976, 0.2674514, 0.291684, 0.3134494, 0.3520545, 0.3862013, 0.4287137, 0.4671727, 0.5250941, 0.5782834, 0.6607836, 0.7377886, 0.8585389, 0.9730664, 1.156697, 1.33853" \
        );
      }
    }
  }
  pin (A) {
    direction : input;
    capacitance : 0.003954669;
    rise_capacitance : 0.003954654;
    fall_capacitance : 0.003954669;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0025296, 0.0026893, 0.002858, 0.0029573, 0.0030415, 0.0031016, 0.0031548, 0.0032017, 0.0032429, 0.0032797");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0023898, 0.0025916, 0.0028154, 0.002953, 0.0030841, 0.0032008, 0.003336, 0.003493, 0.0036629, 0.0038392");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0028042, 0.003174, 0.0043054, 0.0059281, 0.0062661, 0.0061888, 0.0061113, 0.0060386, 0.0059738, 0.0059144");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0033011, 0.0038406, 0.0053417, 0.0062367, 0.0061061, 0.0059248, 0.0057063, 0.005448, 0.0051671, 0.0048746");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0092428, 0.0082884, 0.0061695, 0.0034867, 0.0027694, 0.0027343, 0.0027166, 0.0027073, 0.002702, 0.0026989");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0088473, 0.0075335, 0.0047223, 0.0030356, 0.0029033, 0.0028826, 0.0028714, 0.0028661, 0.0028626, 0.0028605");
      }
    }
  }
  pin (B) {
    direction : input;
    capacitance : 0.003901396;
    rise_capacitance : 0.003901396;
    fall_capacitance : 0.003837967;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0026287, 0.0027183, 0.002844, 0.0029751, 0.0031815, 0.0033713, 0.0034584, 0.0034993, 0.0035315, 0.00356");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.002621, 0.0027106, 0.0028268, 0.0029111, 0.0029964, 0.0030699, 0.0031493, 0.003237, 0.0033326, 0.0034383");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0031462, 0.0036393, 0.0045711, 0.0056833, 0.0058808, 0.0055786, 0.0054376, 0.0053718, 0.005319, 0.0052718");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0030397, 0.0033565, 0.0042889, 0.0054802, 0.0056723, 0.0056006, 0.0054979, 0.0053729, 0.0052301, 0.0050673");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0082153, 0.0072519, 0.0055402, 0.0035438, 0.0027316, 0.0027099, 0.0027024, 0.0026987, 0.0026966, 0.0026954");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0080778, 0.0073785, 0.0056894, 0.0036918, 0.0031902, 0.0031138, 0.0030694, 0.0030387, 0.0030154, 0.0029969");
      }
    }
  }
}

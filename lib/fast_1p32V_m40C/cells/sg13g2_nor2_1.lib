/* written by unwound-rc characterise: sg13g2_nor2_1 at fast_1p32V_m40C */
cell (sg13g2_nor2_1) {
  area : 7.2576;
  pin (Y) {
    direction : output;
    function : "!(A+B)";
    max_capacitance : 0.3;
    timing () {
      related_pin : "A";
      timing_sense : negative_unate;
      timing_type : combinational;
      cell_rise (delay_template_15x18) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.02969608, 0.03503811, 0.04030555, 0.05070481, 0.06099635, 0.07122493, 0.09158294, 0.1118621, 0.1400452, 0.1681988, 0.2147068, 0.2611818, 0.3389905, 0.416742, 0.5463658, 0.6759626, 0.891942, 1.107934", \
          "0.03572322, 0.04100814, 0.04623187, 0.0565991, 0.06689909, 0.07715033, 0.09756317, 0.1178896, 0.1461364, 0.1743238, 0.2208942, 0.2674019, 0.3452482, 0.4230577, 0.5526782, 0.6823139, 0.898291, 1.114295", \
          "0.04017805, 0.04627732, 0.05175011, 0.06209009, 0.07236769, 0.08261178, 0.1030254, 0.1233759, 0.1516502, 0.1798663, 0.2264619, 0.2729974, 0.350863, 0.4286918, 0.5583593, 0.6879977, 0.9040272, 1.11996", \
          "0.04349058, 0.05018019, 0.05631175, 0.06746577, 0.07774129, 0.0879741, 0.1083836, 0.1287348, 0.1570128, 0.185248, 0.2318715, 0.2784182, 0.3563327, 0.4341692, 0.5638653, 0.6935106, 0.9095489, 1.12554", \
          "0.04621073, 0.05349023, 0.06009662, 0.07211131, 0.08307499, 0.09331785, 0.1137177, 0.1340694, 0.1623469, 0.1905946, 0.2372228, 0.2837986, 0.3617027, 0.4395769, 0.5692893, 0.6989499, 0.9149469, 1.131019", \
          "0.0504629, 0.05884786, 0.06636384, 0.07982315, 0.09199064, 0.1033455, 0.1243257, 0.1446739, 0.1729566, 0.2011987, 0.2478389, 0.2944353, 0.3723567, 0.4502587, 0.5799768, 0.709627, 0.9257214, 1.141747", \
          "0.05377696, 0.0631583, 0.07150655, 0.08632153, 0.09957219, 0.1118309, 0.1344575, 0.1553235, 0.1836085, 0.2118494, 0.2584908, 0.3050727, 0.3830382, 0.4609244, 0.5906542, 0.7203243, 0.936434, 1.152468", \
          "0.05897357, 0.07006487, 0.07986031, 0.09707048, 0.1122895, 0.1262263, 0.1516126, 0.1748518, 0.2049802, 0.233374, 0.2800104, 0.3266061, 0.4045327, 0.4824361, 0.6121693, 0.7418839, 0.9579856, 1.174056", \
          "0.06325768, 0.07572497, 0.08671828, 0.1059599, 0.1228788, 0.1382944, 0.1661788, 0.1914811, 0.2239958, 0.254392, 0.3016825, 0.3482633, 0.4261896, 0.5040656, 0.6337836, 0.7634572, 0.9795798, 1.195642", \
          "0.07072838, 0.08531504, 0.09819237, 0.1207209, 0.1404664, 0.1583753, 0.1905531, 0.2195031, 0.2563394, 0.2904098, 0.3427423, 0.3916991, 0.4698582, 0.5476897, 0.6773647, 0.8069996, 1.023041, 1.239021", \
          "0.07717095, 0.09347951, 0.1078793, 0.1330721, 0.1551416, 0.1751296, 0.2109347, 0.2430037, 0.2836146, 0.320968, 0.3779362, 0.4308079, 0.5133811, 0.5915766, 0.7211719, 0.8507607, 1.066708, 1.28265", \
          "0.08743777, 0.1066669, 0.1236442, 0.153313, 0.1792572, 0.202712, 0.2446025, 0.2819493, 0.3289741, 0.3719675, 0.4370639, 0.4969422, 0.5894382, 0.6753718, 0.8091788, 0.9387452, 1.154501, 1.370312", \
          "0.09529211, 0.1169557, 0.1361011, 0.1695634, 0.1988033, 0.2252056, 0.2722706, 0.3141254, 0.3666432, 0.4144853, 0.4865866, 0.5525941, 0.6539466, 0.7474257, 0.8918187, 1.026717, 1.242762, 1.458419", \
          "0.1067906, 0.1324139, 0.1551147, 0.1948421, 0.2295669, 0.2609069, 0.3166906, 0.3661688, 0.4280601, 0.4841991, 0.5683582, 0.6448901, 0.7615759, 0.8683423, 1.031653, 1.182526, 1.416125, 1.635226", \
          "0.1149115, 0.1437474, 0.1693545, 0.214239, 0.2535024, 0.2889473, 0.3520204, 0.4079215, 0.4777516, 0.5409528, 0.6354663, 0.72109, 0.8510511, 0.9693683, 1.149312, 1.314497, 1.568242, 1.803957" \
        );
      }
      rise_transition (delay_template_15x18) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.01836263, 0.02551403, 0.03266749, 0.04697285, 0.06127103, 0.07555845, 0.1041484, 0.132733, 0.1725283, 0.2123496, 0.2781928, 0.3440074, 0.4542769, 0.5644654, 0.7483064, 0.9321871, 1.238101, 1.544254", \
          "0.01942697, 0.02601605, 0.03281373, 0.04698756, 0.06127379, 0.07555758, 0.1041526, 0.1327307, 0.172522, 0.2123222, 0.2781835, 0.3440493, 0.4542047, 0.5645865, 0.7482803, 0.9318714, 1.23815, 1.544156", \
          "0.0224105, 0.0284073, 0.03476574, 0.04798657, 0.06161981, 0.07560406, 0.1041496, 0.1327356, 0.1725413, 0.2123474, 0.2781618, 0.3440195, 0.4543194, 0.5644583, 0.7483037, 0.9321234, 1.238393, 1.544697", \
          "0.02547607, 0.03169574, 0.03754266, 0.05008625, 0.06321265, 0.07667961, 0.1042983, 0.1327363, 0.1725423, 0.2123417, 0.2781773, 0.3440356, 0.4542542, 0.5645132, 0.7484151, 0.932005, 1.238416, 1.544747", \
          "0.02819153, 0.03474127, 0.04100021, 0.05279577, 0.06540692, 0.07845545, 0.1053977, 0.1330546, 0.1725406, 0.2123551, 0.2781951, 0.3439935, 0.4543174, 0.5645605, 0.7484168, 0.9318553, 1.238446, 1.544534", \
          "0.0335245, 0.04036278, 0.04690857, 0.05943603, 0.07110346, 0.08332534, 0.108935, 0.1355446, 0.1736353, 0.2125587, 0.2781969, 0.3440312, 0.4543192, 0.5645936, 0.7483087, 0.9322841, 1.238078, 1.544781", \
          "0.03872949, 0.04582941, 0.05260307, 0.06549573, 0.07783628, 0.0895263, 0.113848, 0.1394402, 0.1763803, 0.2143164, 0.2785154, 0.344025, 0.4542709, 0.5645669, 0.7482472, 0.9322803, 1.238134, 1.544783", \
          "0.04874555, 0.05626554, 0.06345127, 0.07707081, 0.09000123, 0.1024684, 0.1264144, 0.1501069, 0.1848694, 0.2209555, 0.2826394, 0.3459519, 0.4543497, 0.5645998, 0.7482599, 0.9321088, 1.238543, 1.544511", \
          "0.05801317, 0.06599124, 0.07354097, 0.08783418, 0.1013576, 0.114379, 0.1392858, 0.1632495, 0.196072, 0.230511, 0.2898196, 0.3511411, 0.4568889, 0.5650431, 0.7483177, 0.9322708, 1.238271, 1.544696", \
          "0.07424431, 0.08325897, 0.09171507, 0.1074423, 0.1221215, 0.1361477, 0.1628143, 0.1881751, 0.2221569, 0.2549387, 0.3101816, 0.3679918, 0.4685569, 0.5725146, 0.7504559, 0.9321065, 1.238469, 1.544346", \
          "0.08819475, 0.09826849, 0.1076559, 0.1249278, 0.1408121, 0.1558799, 0.1842, 0.2109736, 0.246549, 0.280795, 0.3353722, 0.3902063, 0.4863947, 0.5863936, 0.7587257, 0.9363431, 1.238288, 1.544837", \
          "0.112796, 0.1245805, 0.1355725, 0.1556423, 0.1739052, 0.1909785, 0.2225587, 0.2519121, 0.29062, 0.3274877, 0.3857673, 0.4417394, 0.5326304, 0.6260223, 0.7889613, 0.9581744, 1.249336, 1.54785", \
          "0.1350308, 0.1482331, 0.1605171, 0.1829882, 0.2033789, 0.2222191, 0.2568902, 0.2888102, 0.3303286, 0.369586, 0.4312973, 0.4901188, 0.5844794, 0.6755074, 0.8305808, 0.9927421, 1.273458, 1.563282", \
          "0.1755878, 0.1910505, 0.2055354, 0.2319997, 0.2558951, 0.2779591, 0.3180728, 0.354492, 0.4014277, 0.4453314, 0.5131397, 0.5773354, 0.679136, 0.7761514, 0.9313218, 1.082891, 1.345964, 1.620157", \
          "0.2130688, 0.2302594, 0.2464732, 0.276278, 0.3032592, 0.3280426, 0.3729194, 0.4135818, 0.4653555, 0.5131076, 0.5870457, 0.6558325, 0.7643502, 0.8671043, 1.030093, 1.186303, 1.439699, 1.701314" \
        );
      }
      cell_fall (delay_template_15x18) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.01796293, 0.02029068, 0.0225483, 0.02692909, 0.03120839, 0.03543262, 0.04379348, 0.05209221, 0.06359842, 0.07507154, 0.09400703, 0.112917, 0.14455, 0.1761621, 0.2288265, 0.2814834, 0.3692185, 0.4569434", \
          "0.02524377, 0.02816486, 0.03071002, 0.03514164, 0.03943149, 0.04366978, 0.05205209, 0.06036511, 0.071886, 0.08336893, 0.1023158, 0.1212321, 0.1528734, 0.184491, 0.2371639, 0.2898159, 0.3775622, 0.4652935", \
          "0.03064194, 0.03431531, 0.03752288, 0.04302883, 0.04773814, 0.05199057, 0.06038123, 0.06869974, 0.08022512, 0.09171194, 0.1106634, 0.1295837, 0.1612276, 0.1928493, 0.2455223, 0.2981802, 0.3859284, 0.4736623", \
          "0.03504507, 0.03935652, 0.04313399, 0.04962692, 0.05517877, 0.06009708, 0.06874433, 0.07706888, 0.08859552, 0.1000822, 0.119034, 0.1379546, 0.1695995, 0.2012206, 0.2538953, 0.3065526, 0.394303, 0.4820438", \
          "0.03881441, 0.04368602, 0.04796561, 0.05534126, 0.06165395, 0.0672433, 0.07696227, 0.08545465, 0.09698811, 0.1084738, 0.1274225, 0.1463406, 0.1779825, 0.2096023, 0.2622725, 0.3149316, 0.4026749, 0.4904134", \
          "0.04508521, 0.05090871, 0.05604902, 0.06494901, 0.07259305, 0.07936818, 0.0911407, 0.1012966, 0.1136647, 0.1251667, 0.1441102, 0.1630203, 0.1946516, 0.2262633, 0.278927, 0.3315796, 0.4193221, 0.5070457", \
          "0.05030514, 0.05693702, 0.06281069, 0.07301869, 0.08181771, 0.0896332, 0.1032276, 0.1149504, 0.1292041, 0.1417848, 0.1608316, 0.1797356, 0.2113522, 0.2429506, 0.2956024, 0.3482447, 0.4359756, 0.5237044", \
          "0.05887184, 0.06685883, 0.07396494, 0.08637976, 0.09713793, 0.1067348, 0.1234875, 0.1379659, 0.1555674, 0.1710706, 0.1935616, 0.2133365, 0.2449511, 0.2765284, 0.3291444, 0.3817602, 0.4694578, 0.5571594", \
          "0.06585106, 0.07496389, 0.08309774, 0.09735587, 0.1097572, 0.1208529, 0.1402914, 0.1571443, 0.1776691, 0.1957536, 0.2219617, 0.2449387, 0.2785844, 0.3101674, 0.3627496, 0.4153394, 0.5029977, 0.5906783", \
          "0.07707464, 0.08804348, 0.09787143, 0.115175, 0.130298, 0.1438821, 0.1677944, 0.1886351, 0.2141359, 0.236673, 0.2693772, 0.2980302, 0.3398519, 0.3763615, 0.4301986, 0.4827396, 0.5703173, 0.6579224", \
          "0.08607566, 0.09857107, 0.1097913, 0.1296038, 0.1469758, 0.1626205, 0.1902442, 0.214405, 0.2440675, 0.2703717, 0.3086502, 0.3422409, 0.3912732, 0.4340196, 0.4959633, 0.5502214, 0.6377572, 0.7252973", \
          "0.1003188, 0.1152933, 0.1287836, 0.1526893, 0.1737317, 0.1927421, 0.2264486, 0.2560626, 0.29258, 0.3251053, 0.372671, 0.4146093, 0.4760202, 0.5296162, 0.6071776, 0.6746283, 0.7722439, 0.8601521", \
          "0.111601, 0.1286006, 0.1439479, 0.1711987, 0.1952468, 0.217015, 0.2557126, 0.2898117, 0.3319857, 0.3696523, 0.4249155, 0.4738112, 0.5456765, 0.6085734, 0.6997289, 0.7789715, 0.8934451, 0.992967", \
          "0.1292636, 0.1495306, 0.1678718, 0.2005471, 0.2294704, 0.2557217, 0.3025419, 0.3439484, 0.3953553, 0.4414393, 0.5093299, 0.5696491, 0.6587449, 0.7371423, 0.851325, 0.9508935, 1.094782, 1.219622", \
          "0.1431083, 0.1660082, 0.1867764, 0.2238519, 0.2567421, 0.2866502, 0.3401017, 0.3874762, 0.4464352, 0.4994147, 0.577657, 0.6473802, 0.7506945, 0.8419027, 0.9752568, 1.091984, 1.261146, 1.408101" \
        );
      }
      fall_transition (delay_template_15x18) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.01024825, 0.01289819, 0.01564277, 0.02135208, 0.02706956, 0.03277679, 0.04418596, 0.05559318, 0.07148, 0.08736541, 0.1136317, 0.1398957, 0.183869, 0.2278348, 0.3010736, 0.3743435, 0.4964518, 0.6185332", \
          "0.01414897, 0.01610676, 0.01823914, 0.02291346, 0.0279406, 0.03320439, 0.04421739, 0.055605, 0.07148326, 0.08736373, 0.113632, 0.1398909, 0.1838709, 0.2278374, 0.3010906, 0.3743852, 0.4964848, 0.6185797", \
          "0.0182, 0.02059324, 0.02270589, 0.02660074, 0.03092272, 0.03557042, 0.04553806, 0.05611834, 0.07152226, 0.0873731, 0.1136349, 0.1398952, 0.1838721, 0.2278331, 0.3010925, 0.3743229, 0.4964339, 0.6184902", \
          "0.02186415, 0.02463094, 0.02705537, 0.03127298, 0.03507663, 0.03919406, 0.04823003, 0.05802145, 0.0724908, 0.08763568, 0.1136372, 0.1398995, 0.1838701, 0.2278339, 0.3010934, 0.3743424, 0.4964736, 0.6185782", \
          "0.02523319, 0.02835919, 0.03107625, 0.03577359, 0.03985046, 0.0435996, 0.0518278, 0.06089473, 0.07449779, 0.08889907, 0.1139024, 0.1399053, 0.1838611, 0.2278407, 0.3011037, 0.3743786, 0.4964796, 0.6184902", \
          "0.03129567, 0.03508114, 0.03834621, 0.0439262, 0.04871545, 0.05300852, 0.06063884, 0.0685026, 0.08058557, 0.09363778, 0.1167293, 0.1411222, 0.1838993, 0.2278404, 0.3010788, 0.3743494, 0.4964778, 0.6185627", \
          "0.03676915, 0.04114931, 0.04491132, 0.05132187, 0.05678087, 0.06163634, 0.07017468, 0.07771148, 0.08853368, 0.1004239, 0.1217912, 0.1446798, 0.1853414, 0.2279579, 0.3010938, 0.3743487, 0.4964177, 0.6185727", \
          "0.0466148, 0.05204384, 0.05670614, 0.06459012, 0.07129531, 0.07720697, 0.08750474, 0.09646126, 0.1075266, 0.1177576, 0.1362099, 0.1564929, 0.1933267, 0.2326713, 0.3019647, 0.3743628, 0.4964683, 0.6185323", \
          "0.05543425, 0.06180057, 0.06725527, 0.0764717, 0.08426336, 0.09113645, 0.1030169, 0.1133031, 0.1259371, 0.1371967, 0.154202, 0.1722956, 0.2058155, 0.2422491, 0.3073543, 0.3762994, 0.4964644, 0.6185588", \
          "0.07121384, 0.07922307, 0.0860826, 0.09762369, 0.1073444, 0.1159141, 0.1306838, 0.1433727, 0.1588161, 0.1725415, 0.1926447, 0.2104753, 0.2389958, 0.2704456, 0.3282124, 0.3908789, 0.5021681, 0.6195786", \
          "0.08541672, 0.09486051, 0.1029267, 0.1165157, 0.1279402, 0.1379683, 0.1552729, 0.1701083, 0.1881364, 0.2040514, 0.2271394, 0.2477576, 0.2781492, 0.3062113, 0.3578963, 0.4149389, 0.5184835, 0.6289529", \
          "0.1109908, 0.1228986, 0.1330694, 0.1501979, 0.1645466, 0.1771868, 0.1988545, 0.2174308, 0.2398948, 0.2596552, 0.2883976, 0.3134891, 0.3507878, 0.383335, 0.4319049, 0.4799082, 0.5698159, 0.6686027", \
          "0.1343272, 0.1483334, 0.1602945, 0.1804935, 0.1974196, 0.2122812, 0.2376966, 0.2595433, 0.2858275, 0.3089715, 0.3427199, 0.3721088, 0.4153809, 0.4531922, 0.5086061, 0.5580109, 0.6373493, 0.7257707", \
          "0.1771101, 0.1946612, 0.2097583, 0.2351625, 0.256477, 0.2751966, 0.307262, 0.3346167, 0.3676815, 0.3966259, 0.4386666, 0.4754626, 0.5290699, 0.576183, 0.6446894, 0.7046578, 0.7927647, 0.8709593", \
          "0.2168162, 0.2374004, 0.2550537, 0.2849651, 0.3100672, 0.3320589, 0.3698179, 0.4020583, 0.4409184, 0.4749083, 0.5242358, 0.5673342, 0.630342, 0.6850361, 0.7650861, 0.8353082, 0.9366618, 1.025879" \
        );
      }
    }
    timing () {
      related_pin : "B";
      timing_sense : negative_unate;
      timing_type : combinational;
      cell_rise (delay_template_20x20) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0017, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.02393542, 0.0266644, 0.02937304, 0.03473651, 0.04003753, 0.04529113, 0.05569626, 0.06600964, 0.08647782, 0.1068306, 0.1350783, 0.1632746, 0.2098278, 0.2563255, 0.3341684, 0.4119667, 0.5415931, 0.6711845, 0.8872028, 1.103147", \
          "0.0271546, 0.02980221, 0.03244883, 0.03772827, 0.04298195, 0.04820964, 0.05860011, 0.06892128, 0.0894257, 0.1098144, 0.1381077, 0.1663292, 0.2129262, 0.2594594, 0.337304, 0.4151381, 0.5447757, 0.6743691, 0.8904235, 1.106385", \
          "0.030331, 0.03316091, 0.03575244, 0.04094966, 0.04614697, 0.05133659, 0.06168086, 0.07198266, 0.09248107, 0.1128835, 0.1411994, 0.1694424, 0.2160669, 0.2626221, 0.3404893, 0.4183432, 0.547988, 0.6776457, 0.8936143, 1.109622", \
          "0.03466922, 0.03829375, 0.04163121, 0.04767855, 0.05281666, 0.05792771, 0.0681603, 0.07839405, 0.09882865, 0.1192092, 0.1475241, 0.1757795, 0.2224302, 0.2690165, 0.346916, 0.4247904, 0.5544897, 0.6841431, 0.9001691, 1.116197", \
          "0.03818483, 0.04230189, 0.04609615, 0.05296366, 0.05912852, 0.06474915, 0.07488775, 0.08504375, 0.1053834, 0.1257069, 0.1539906, 0.1822413, 0.2288748, 0.2754737, 0.3534013, 0.4312751, 0.5609915, 0.6906599, 0.9066892, 1.12274", \
          "0.04118707, 0.04571657, 0.04990281, 0.05749305, 0.06430732, 0.07055086, 0.08174228, 0.09183824, 0.1120738, 0.1323424, 0.1605683, 0.1887806, 0.2353998, 0.2819805, 0.3599235, 0.4378008, 0.5675296, 0.6972041, 0.9132093, 1.129304", \
          "0.0438269, 0.0487061, 0.05322745, 0.06144861, 0.0688426, 0.07561906, 0.08782558, 0.09866214, 0.118818, 0.1390111, 0.1671766, 0.1953595, 0.241946, 0.2885147, 0.3664239, 0.444292, 0.5740168, 0.7036903, 0.919781, 1.135798", \
          "0.04622417, 0.05141085, 0.05622588, 0.06500604, 0.07292177, 0.08018444, 0.09326828, 0.1049641, 0.1256222, 0.1457568, 0.1738621, 0.2019927, 0.24854, 0.2950767, 0.3729644, 0.4508312, 0.5805315, 0.7102133, 0.9262837, 1.142334", \
          "0.05049313, 0.0562143, 0.06153265, 0.07126714, 0.08008464, 0.0881985, 0.1028541, 0.1159576, 0.1390381, 0.1593968, 0.1873765, 0.2154125, 0.2618356, 0.3083177, 0.3861487, 0.4639677, 0.5936637, 0.7233352, 0.939378, 1.155418", \
          "0.05768084, 0.06427823, 0.07042195, 0.08167921, 0.09192243, 0.1013974, 0.1186117, 0.1340791, 0.1613703, 0.1853098, 0.2148905, 0.242773, 0.2889778, 0.3352659, 0.4129092, 0.490623, 0.620188, 0.7497938, 0.9657573, 1.181734", \
          "0.06370467, 0.07103079, 0.07785124, 0.09035602, 0.1017433, 0.1122887, 0.1315235, 0.1488997, 0.179694, 0.2067617, 0.2402539, 0.2703098, 0.3164532, 0.362589, 0.4399874, 0.5175592, 0.6469463, 0.7764658, 0.9923689, 1.208275", \
          "0.06898527, 0.07694529, 0.08435331, 0.09794157, 0.1103126, 0.121782, 0.1427171, 0.1616795, 0.1954461, 0.2252377, 0.262145, 0.2952446, 0.3441796, 0.3901979, 0.4674009, 0.5447707, 0.6739955, 0.8033412, 1.019119, 1.234963", \
          "0.07371748, 0.08225197, 0.09018439, 0.1047371, 0.1179838, 0.1302653, 0.1527002, 0.1730439, 0.2093796, 0.2415604, 0.2815271, 0.3173924, 0.370418, 0.4179332, 0.4949844, 0.5721938, 0.7011666, 0.8304102, 1.046013, 1.261757", \
          "0.08202827, 0.09155824, 0.1004238, 0.1166647, 0.1314494, 0.1451469, 0.1701846, 0.1928951, 0.2335665, 0.269787, 0.3149897, 0.355707, 0.4159625, 0.4698643, 0.5504662, 0.6274279, 0.7560168, 0.8849059, 1.100093, 1.315605", \
          "0.08924611, 0.09964083, 0.109315, 0.1270247, 0.1431352, 0.1580698, 0.185343, 0.2100809, 0.2544244, 0.2939919, 0.3435578, 0.3883818, 0.4549145, 0.5144942, 0.6034182, 0.682941, 0.8112171, 0.939746, 1.154584, 1.369791", \
          "0.09570025, 0.1068633, 0.1172489, 0.1362697, 0.153571, 0.1696002, 0.1988645, 0.2254183, 0.2730093, 0.3154913, 0.3688414, 0.4171971, 0.4892276, 0.5538757, 0.6504255, 0.7365613, 0.8666733, 0.9949385, 1.209372, 1.42421", \
          "0.107019, 0.1195105, 0.1311535, 0.1524557, 0.171831, 0.1897798, 0.222545, 0.2522448, 0.3054646, 0.3529717, 0.4127201, 0.4670617, 0.5483523, 0.621688, 0.7315815, 0.829728, 0.9752914, 1.105989, 1.319694, 1.533909", \
          "0.1168685, 0.1304979, 0.1431955, 0.1664919, 0.1876507, 0.2072671, 0.2430515, 0.2754758, 0.3335629, 0.3853943, 0.4506089, 0.5099354, 0.5989358, 0.6795012, 0.8007531, 0.9092837, 1.07039, 1.213994, 1.430716, 1.644404", \
          "0.1257162, 0.1403348, 0.1539801, 0.1790022, 0.2017602, 0.2228499, 0.2613251, 0.2961901, 0.3586011, 0.4143021, 0.4843285, 0.5480612, 0.6437467, 0.7305455, 0.861583, 0.9792928, 1.15432, 1.310357, 1.541649, 1.755404", \
          "0.1413516, 0.1576581, 0.1728982, 0.2009202, 0.2264419, 0.2500801, 0.2932351, 0.3323467, 0.4023133, 0.4647241, 0.5431641, 0.6145446, 0.7217472, 0.8190683, 0.9665348, 1.099721, 1.298701, 1.476603, 1.740311, 1.975247" \
        );
      }
      rise_transition (delay_template_20x20) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0017, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.01830436, 0.02190488, 0.02549661, 0.03266179, 0.03981997, 0.04697117, 0.06127222, 0.07556392, 0.1041493, 0.1327163, 0.1725413, 0.2123522, 0.2781911, 0.3440264, 0.4542885, 0.564592, 0.748392, 0.9322205, 1.238374, 1.544564", \
          "0.01973192, 0.02276094, 0.02592813, 0.03263981, 0.03981135, 0.04696886, 0.06127021, 0.07556493, 0.1041454, 0.1327179, 0.1725428, 0.2123428, 0.2781548, 0.3439773, 0.4543186, 0.5645819, 0.7482986, 0.9322837, 1.238247, 1.544764", \
          "0.02201068, 0.0247364, 0.02762571, 0.03377098, 0.04026137, 0.0469979, 0.06126946, 0.07556673, 0.1041513, 0.1327199, 0.1725428, 0.2123433, 0.2781555, 0.3440486, 0.454303, 0.5645919, 0.7482404, 0.9319892, 1.238444, 1.544625", \
          "0.02741237, 0.02965737, 0.03212753, 0.03749953, 0.04328903, 0.04938253, 0.06226004, 0.07575769, 0.104152, 0.1327348, 0.1725428, 0.2123343, 0.2781617, 0.3440339, 0.4543207, 0.5645927, 0.7484152, 0.9318752, 1.238521, 1.544618", \
          "0.0307394, 0.03418143, 0.0373465, 0.04215296, 0.04741958, 0.05301832, 0.06497128, 0.0776478, 0.1044799, 0.132732, 0.1725293, 0.2123536, 0.2781891, 0.3439874, 0.4543184, 0.5645722, 0.748377, 0.932047, 1.238212, 1.544262", \
          "0.03375832, 0.03746607, 0.04091279, 0.04724981, 0.05213338, 0.05735048, 0.06855128, 0.08052388, 0.106113, 0.1331775, 0.1725438, 0.2123252, 0.2781921, 0.3440415, 0.4542067, 0.5645831, 0.7484161, 0.9319418, 1.238404, 1.544548", \
          "0.03656126, 0.04051773, 0.04420137, 0.05093602, 0.05708642, 0.06204594, 0.07265283, 0.08405356, 0.1085642, 0.1346536, 0.1727733, 0.2123467, 0.2781656, 0.3440347, 0.4543215, 0.5644781, 0.7482848, 0.9322408, 1.238184, 1.544773", \
          "0.03920076, 0.04339391, 0.04729135, 0.05441193, 0.06089435, 0.06692099, 0.07711349, 0.08803429, 0.1115832, 0.1368197, 0.1738443, 0.2124527, 0.2781821, 0.3440243, 0.4543211, 0.564557, 0.7482135, 0.9322497, 1.23816, 1.544761", \
          "0.04411727, 0.04871159, 0.05299381, 0.0608362, 0.06794734, 0.07453733, 0.08657857, 0.09686323, 0.1188766, 0.142636, 0.1777209, 0.2146504, 0.2783216, 0.3440509, 0.4542238, 0.5645442, 0.7483619, 0.931835, 1.238051, 1.544774", \
          "0.05305537, 0.05827954, 0.06316558, 0.07217377, 0.08038408, 0.08798235, 0.1018073, 0.1143385, 0.1363715, 0.1579642, 0.1900986, 0.2241522, 0.2835747, 0.3457909, 0.4542226, 0.5645776, 0.7483331, 0.932067, 1.238439, 1.54472", \
          "0.06118295, 0.06693194, 0.07231514, 0.08222327, 0.09131268, 0.09974225, 0.115149, 0.1290548, 0.1539136, 0.1758303, 0.205915, 0.2377642, 0.293712, 0.352771, 0.4565298, 0.5645993, 0.7482433, 0.9318842, 1.238528, 1.544463", \
          "0.06876813, 0.07498632, 0.08080345, 0.09151584, 0.1013004, 0.1104426, 0.1271686, 0.1423288, 0.1693678, 0.193451, 0.2236045, 0.2539111, 0.3070541, 0.3633479, 0.4628272, 0.5671969, 0.7484289, 0.932207, 1.238261, 1.544225", \
          "0.07596157, 0.08262292, 0.08881847, 0.1002396, 0.1106705, 0.1203967, 0.1382687, 0.1545089, 0.1835329, 0.2093358, 0.2417725, 0.2714126, 0.3223954, 0.3763742, 0.4722051, 0.5732851, 0.7493532, 0.9319823, 1.238529, 1.544327", \
          "0.08943648, 0.09686944, 0.1037613, 0.1164672, 0.1280306, 0.1388001, 0.1585637, 0.176625, 0.2090683, 0.2379527, 0.2741058, 0.3070216, 0.3568336, 0.4074288, 0.4971904, 0.5923171, 0.759809, 0.9349628, 1.238509, 1.544208", \
          "0.1021104, 0.110195, 0.1177034, 0.1315378, 0.1440767, 0.1557441, 0.1771553, 0.1967293, 0.2319825, 0.2635187, 0.303041, 0.3388779, 0.3927121, 0.4421505, 0.5276359, 0.6179902, 0.7778609, 0.9463849, 1.240287, 1.544803", \
          "0.1141702, 0.1228418, 0.1309192, 0.1457522, 0.159235, 0.1717035, 0.1946285, 0.2154859, 0.2531319, 0.2869597, 0.32948, 0.3680476, 0.4257438, 0.4781929, 0.5611903, 0.6480222, 0.8012387, 0.9638746, 1.248698, 1.545308", \
          "0.1371198, 0.146825, 0.1558516, 0.1723953, 0.1874992, 0.2014743, 0.2269578, 0.2501786, 0.2919631, 0.3295813, 0.3771239, 0.4204005, 0.4851682, 0.5437774, 0.6327047, 0.7155962, 0.8591612, 1.011536, 1.280572, 1.56297", \
          "0.158965, 0.169513, 0.1793246, 0.1974272, 0.2138821, 0.2290534, 0.2568975, 0.2822377, 0.3275929, 0.3684038, 0.4199894, 0.4672421, 0.5381575, 0.6022833, 0.699225, 0.7870132, 0.9259694, 1.070456, 1.326547, 1.596942", \
          "0.1800468, 0.1913323, 0.2018901, 0.2212612, 0.2389378, 0.2553594, 0.2852807, 0.3124699, 0.3610095, 0.4046258, 0.4597839, 0.5103529, 0.5865417, 0.6556588, 0.7600383, 0.8543193, 0.9968881, 1.13675, 1.382117, 1.641632", \
          "0.2207378, 0.2332522, 0.2449841, 0.2665904, 0.2863779, 0.304755, 0.3382829, 0.3687072, 0.4230778, 0.471747, 0.5331071, 0.589247, 0.6740419, 0.7515361, 0.8689494, 0.9749675, 1.134135, 1.278463, 1.510919, 1.754437" \
        );
      }
      cell_fall (delay_template_20x20) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0017, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.01576023, 0.0169106, 0.01804156, 0.02026142, 0.0224387, 0.02458596, 0.02882217, 0.03301124, 0.0413161, 0.04957395, 0.06103835, 0.07248199, 0.09137309, 0.1102605, 0.1418618, 0.1734556, 0.226097, 0.2787376, 0.3664498, 0.454148", \
          "0.01888711, 0.0204547, 0.021866, 0.02431031, 0.026482, 0.02863083, 0.03287875, 0.0370821, 0.04541278, 0.0536877, 0.06517059, 0.07662701, 0.09553514, 0.1144282, 0.1460334, 0.1776423, 0.2302888, 0.2829297, 0.3706539, 0.4583671", \
          "0.02138572, 0.02324685, 0.02492425, 0.02788077, 0.03045841, 0.03272713, 0.03697338, 0.04118033, 0.04952428, 0.05780937, 0.06930395, 0.08076941, 0.09969773, 0.1185927, 0.1502114, 0.1818288, 0.2344713, 0.2871119, 0.3748397, 0.4625709", \
          "0.02535474, 0.02771091, 0.02984146, 0.03360696, 0.03689293, 0.03983455, 0.04499322, 0.04944702, 0.05779421, 0.06608955, 0.07759825, 0.08907767, 0.1080101, 0.1269208, 0.1585663, 0.1901622, 0.2428329, 0.2954837, 0.3832367, 0.4709226", \
          "0.0285099, 0.03127928, 0.03379111, 0.03824184, 0.04213672, 0.04562751, 0.05174669, 0.05705953, 0.06611486, 0.07441217, 0.08592547, 0.09740703, 0.1163503, 0.1352683, 0.1669066, 0.1985293, 0.2512103, 0.303849, 0.3915783, 0.4793221", \
          "0.03116243, 0.03429288, 0.03713515, 0.04218657, 0.04661865, 0.05059692, 0.05757985, 0.06364118, 0.07398258, 0.08276449, 0.09427627, 0.1057551, 0.1247081, 0.143627, 0.1752717, 0.2068834, 0.259564, 0.3122107, 0.3999422, 0.4876952", \
          "0.03344953, 0.03690156, 0.04003857, 0.04562396, 0.05053548, 0.05495041, 0.06271415, 0.06945863, 0.08095858, 0.09072649, 0.1025833, 0.1140642, 0.1330123, 0.1519342, 0.1835782, 0.2151994, 0.2678775, 0.3205334, 0.4082744, 0.4959911", \
          "0.03548017, 0.03922444, 0.04263325, 0.04870593, 0.05405467, 0.05887106, 0.06735228, 0.07473079, 0.08731357, 0.09799171, 0.1108442, 0.1223838, 0.1413336, 0.1602449, 0.1918952, 0.2235159, 0.2761905, 0.328836, 0.4165927, 0.5043258", \
          "0.0389749, 0.04324619, 0.04713932, 0.0540887, 0.06021858, 0.0657548, 0.07552674, 0.08405038, 0.09861622, 0.110972, 0.1258183, 0.1388019, 0.157996, 0.1769075, 0.2085536, 0.24016, 0.2928304, 0.3454867, 0.4332269, 0.5209578", \
          "0.04448729, 0.04964941, 0.05436392, 0.06279836, 0.07026433, 0.07701821, 0.08897804, 0.09946009, 0.117446, 0.1327474, 0.1511332, 0.1671819, 0.1902743, 0.2104387, 0.2420629, 0.2736679, 0.3263085, 0.3789343, 0.4666635, 0.5543654", \
          "0.04873588, 0.05464895, 0.0600557, 0.06974412, 0.07833609, 0.0861213, 0.09993643, 0.1120667, 0.1329538, 0.1507911, 0.1722668, 0.1910149, 0.2179739, 0.2414525, 0.2756398, 0.3072368, 0.3598626, 0.4124693, 0.5001604, 0.5878421", \
          "0.05217639, 0.05874475, 0.06475925, 0.07555111, 0.08513359, 0.0938256, 0.1092784, 0.1228681, 0.1463216, 0.1663974, 0.1906288, 0.2118147, 0.2422912, 0.2688131, 0.307349, 0.3409029, 0.3935079, 0.4461098, 0.5337711, 0.6214107", \
          "0.05503593, 0.06219239, 0.06875135, 0.08053454, 0.09100728, 0.1005214, 0.1174477, 0.1323553, 0.1581152, 0.1802138, 0.2069391, 0.2303537, 0.2640703, 0.2934122, 0.3359965, 0.3730112, 0.4271985, 0.4797754, 0.5673947, 0.6550533", \
          "0.05953859, 0.06771986, 0.07523057, 0.08874895, 0.1007936, 0.1117522, 0.1312851, 0.1485242, 0.1783818, 0.2040679, 0.2352155, 0.2625859, 0.3021024, 0.3365499, 0.3865474, 0.4299263, 0.4925625, 0.5471729, 0.6347768, 0.7223659", \
          "0.06289896, 0.07196754, 0.08030174, 0.09533164, 0.1087381, 0.1209481, 0.1427626, 0.1620377, 0.195483, 0.2243203, 0.2593453, 0.2901906, 0.334834, 0.3738098, 0.4304725, 0.4796344, 0.5505153, 0.6120414, 0.7021446, 0.7896998", \
          "0.06546483, 0.07532707, 0.0843922, 0.1007659, 0.1153828, 0.128716, 0.1525589, 0.1736642, 0.2103724, 0.24203, 0.2805484, 0.3145252, 0.3637714, 0.4068698, 0.4696074, 0.5240906, 0.6026403, 0.6707, 0.7689895, 0.8570709", \
          "0.06896081, 0.08017871, 0.09052482, 0.1092274, 0.1259672, 0.1412739, 0.1686773, 0.1930118, 0.2353915, 0.2720457, 0.3167549, 0.3562599, 0.4136581, 0.4640551, 0.5375991, 0.6016528, 0.6940557, 0.7741233, 0.8894521, 0.9895361", \
          "0.0709496, 0.08332689, 0.09476333, 0.1154643, 0.1340427, 0.1510349, 0.1815361, 0.2086452, 0.2559667, 0.2970028, 0.3471097, 0.3914739, 0.4560195, 0.5127862, 0.5958614, 0.6683385, 0.7731365, 0.8640386, 0.9948878, 1.108235", \
          "0.07191239, 0.08530312, 0.0976895, 0.1201753, 0.1403629, 0.158862, 0.1921297, 0.2217068, 0.2734283, 0.3183701, 0.3733409, 0.4220643, 0.4930451, 0.5555749, 0.6471557, 0.7272618, 0.8433296, 0.9441019, 1.089276, 1.214927", \
          "0.07172597, 0.08684393, 0.1008632, 0.1263776, 0.1493872, 0.1704854, 0.2085045, 0.2424064, 0.3018511, 0.3536151, 0.4171108, 0.4734763, 0.5558626, 0.6285015, 0.7352223, 0.8287309, 0.9646564, 1.083047, 1.254046, 1.402089" \
        );
      }
      fall_transition (delay_template_20x20) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0017, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.007693194, 0.008804721, 0.009996887, 0.01254251, 0.01524494, 0.01808699, 0.02378432, 0.02947854, 0.0408718, 0.05226643, 0.06813595, 0.08401638, 0.1102624, 0.1364984, 0.1804443, 0.2244044, 0.2976327, 0.3709177, 0.492992, 0.6150359", \
          "0.01004796, 0.01087185, 0.0118088, 0.01392377, 0.01625455, 0.01872865, 0.02396545, 0.02948076, 0.04087148, 0.05226781, 0.06813718, 0.08401596, 0.1102606, 0.1364935, 0.1804424, 0.2244024, 0.2976178, 0.3708605, 0.4930053, 0.6150579", \
          "0.01212287, 0.01322534, 0.01424568, 0.01600576, 0.01801457, 0.02021011, 0.02497515, 0.03007661, 0.04090556, 0.05226822, 0.06814082, 0.08401228, 0.1102654, 0.1365105, 0.1804529, 0.2244171, 0.2976616, 0.3709007, 0.4929074, 0.6150715", \
          "0.01588427, 0.01723808, 0.01847741, 0.02071211, 0.02272304, 0.02449498, 0.02843113, 0.03282701, 0.04249749, 0.05290653, 0.06817686, 0.08401368, 0.1102632, 0.136498, 0.1804654, 0.2244008, 0.2976389, 0.3708798, 0.4930111, 0.6150009", \
          "0.01926755, 0.02085667, 0.02230123, 0.02488344, 0.027182, 0.02929359, 0.03303898, 0.03682912, 0.04546414, 0.0550245, 0.06929372, 0.08433185, 0.1102537, 0.1364982, 0.18046, 0.2244074, 0.2976733, 0.3709106, 0.4929686, 0.6150544", \
          "0.02237997, 0.02418342, 0.02581555, 0.02873357, 0.03130992, 0.03365551, 0.03787227, 0.04160233, 0.0493382, 0.05811849, 0.07147416, 0.08571846, 0.1105637, 0.1365039, 0.1804611, 0.2243964, 0.2976632, 0.3708631, 0.4929382, 0.6149941", \
          "0.02526881, 0.02726819, 0.02908214, 0.03230221, 0.03514826, 0.03771602, 0.0423207, 0.04641713, 0.05379004, 0.06187307, 0.07439046, 0.08791008, 0.1117466, 0.1368109, 0.180453, 0.2244018, 0.2976569, 0.370878, 0.4929281, 0.6149884", \
          "0.02801041, 0.03019215, 0.03216616, 0.03567702, 0.03876598, 0.04155935, 0.04653411, 0.0509362, 0.05868056, 0.0661509, 0.07789239, 0.09072256, 0.1135803, 0.137848, 0.1804944, 0.2244078, 0.2976345, 0.3708789, 0.4929776, 0.6150726", \
          "0.03314914, 0.03566372, 0.03793944, 0.04197086, 0.04552634, 0.04873705, 0.05441021, 0.0594107, 0.06813744, 0.0757696, 0.08616164, 0.09776581, 0.1188535, 0.1415784, 0.1820303, 0.2245756, 0.2976327, 0.3708736, 0.4929973, 0.615085", \
          "0.04250258, 0.04561318, 0.04841327, 0.05338357, 0.0577363, 0.06166686, 0.06861313, 0.07470516, 0.08523029, 0.09431583, 0.1055273, 0.1156404, 0.1336874, 0.1537032, 0.1902721, 0.2294697, 0.2985972, 0.3709039, 0.4929361, 0.6150458", \
          "0.05099425, 0.05463659, 0.05791222, 0.06369795, 0.06876384, 0.07332554, 0.0813674, 0.08842359, 0.1005651, 0.1110446, 0.1238201, 0.1351953, 0.1520877, 0.1698464, 0.2030154, 0.2392336, 0.3041543, 0.3728935, 0.4929971, 0.6150237", \
          "0.05891958, 0.06303821, 0.06675032, 0.07328425, 0.07901205, 0.08414551, 0.09319141, 0.1011001, 0.1147401, 0.1264595, 0.1407326, 0.1533581, 0.1719213, 0.1886243, 0.2187854, 0.2523393, 0.3133338, 0.3788286, 0.4944472, 0.615065", \
          "0.06641708, 0.07097842, 0.07508289, 0.08232368, 0.08865182, 0.09431592, 0.104292, 0.1130035, 0.1280077, 0.1408796, 0.1565318, 0.1703256, 0.1905638, 0.2085562, 0.2367698, 0.2678328, 0.3253521, 0.3878286, 0.4988362, 0.6161434", \
          "0.08049137, 0.08583269, 0.09065581, 0.09917946, 0.1065976, 0.1132726, 0.12495, 0.135115, 0.152621, 0.1675911, 0.1857499, 0.2017126, 0.2250821, 0.2455906, 0.2761934, 0.304034, 0.3552597, 0.4119872, 0.5153473, 0.6254743", \
          "0.09364673, 0.09969753, 0.1051582, 0.1147962, 0.1232527, 0.1308177, 0.1440745, 0.1555797, 0.175282, 0.1921233, 0.2125876, 0.2305849, 0.25673, 0.2797246, 0.3134657, 0.3437949, 0.3907329, 0.4426509, 0.5386515, 0.6428862", \
          "0.106208, 0.1128719, 0.1189093, 0.1295983, 0.1389578, 0.1473077, 0.1620481, 0.174796, 0.1965906, 0.2152058, 0.2376811, 0.2575183, 0.2862283, 0.311574, 0.3488115, 0.3813568, 0.4300209, 0.4775795, 0.5670826, 0.6651386", \
          "0.1299783, 0.1377369, 0.1447829, 0.1573195, 0.1683092, 0.1781927, 0.1954532, 0.2105322, 0.2361397, 0.2579358, 0.2842636, 0.3072623, 0.3407763, 0.3702991, 0.4134705, 0.4511285, 0.5066781, 0.5557654, 0.635095, 0.7230677", \
          "0.1525319, 0.1612083, 0.1691611, 0.1832946, 0.1957431, 0.2069004, 0.2265762, 0.2436286, 0.2728179, 0.2975349, 0.3272682, 0.3532672, 0.3909877, 0.4241787, 0.4727362, 0.5150489, 0.5773448, 0.6320172, 0.7127675, 0.7924518", \
          "0.1742592, 0.1837836, 0.1924741, 0.2080383, 0.2217285, 0.2340865, 0.255863, 0.2748782, 0.3072232, 0.3346759, 0.3676363, 0.39646, 0.4381252, 0.4745451, 0.528017, 0.5747099, 0.6431018, 0.7028312, 0.791097, 0.8691063", \
          "0.2161631, 0.2269403, 0.236947, 0.2549256, 0.2708989, 0.2853516, 0.3108924, 0.3331559, 0.3712685, 0.4037446, 0.4425798, 0.4765128, 0.5252154, 0.5678531, 0.6302699, 0.6850183, 0.7643064, 0.8341396, 0.9352955, 1.024546" \
        );
      }
    }
  }
  pin (A) {
    direction : input;
    capacitance : 0.003887559;
    rise_capacitance : 0.003822421;
    fall_capacitance : 0.003887559;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0026749, 0.0027599, 0.0028837, 0.0029756, 0.0030646, 0.0031351, 0.0032026, 0.0032672, 0.0033287, 0.0033897");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0025903, 0.0026667, 0.0027824, 0.002921, 0.0031399, 0.0033205, 0.0033994, 0.0034469, 0.0034922, 0.0035401");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0030539, 0.0033903, 0.0042894, 0.0054551, 0.0055848, 0.0055211, 0.0054387, 0.0053527, 0.0052676, 0.0051804");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0031115, 0.0035432, 0.0043591, 0.0053092, 0.0057517, 0.0055015, 0.0053777, 0.005302, 0.0052284, 0.0051494");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0078439, 0.0071265, 0.0054687, 0.0034907, 0.0030737, 0.0029929, 0.002948, 0.0029157, 0.0028921, 0.0028731");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0082949, 0.0074565, 0.0059432, 0.0041715, 0.0029601, 0.0028837, 0.0028717, 0.0028662, 0.0028626, 0.0028605");
      }
    }
  }
  pin (B) {
    direction : input;
    capacitance : 0.003954729;
    rise_capacitance : 0.003954729;
    fall_capacitance : 0.003954428;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0022752, 0.0025101, 0.002814, 0.0029985, 0.003154, 0.0032712, 0.0033875, 0.0035087, 0.0036347, 0.0037668");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0024464, 0.0026034, 0.0027532, 0.0028398, 0.0029159, 0.0029749, 0.003033, 0.0030914, 0.0031494, 0.0032084");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0034055, 0.004082, 0.0057088, 0.0063342, 0.0061073, 0.0059216, 0.0057328, 0.0055329, 0.0053245, 0.0051052");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0026347, 0.0029559, 0.0040184, 0.0056137, 0.0063074, 0.0062666, 0.0061912, 0.0061051, 0.0060151, 0.0059207");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0089774, 0.0073754, 0.0041753, 0.002776, 0.0027269, 0.0027117, 0.0027038, 0.0026994, 0.002697, 0.0026956");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0097048, 0.0088303, 0.0068619, 0.004252, 0.0030207, 0.0029339, 0.0029009, 0.0028837, 0.0028735, 0.0028675");
      }
    }
  }
}

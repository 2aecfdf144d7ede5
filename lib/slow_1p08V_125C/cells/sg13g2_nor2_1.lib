/* written by unwound-rc characterise: sg13g2_nor2_1 at slow_1p08V_125C */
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
          "0.06547302, 0.07869726, 0.09171358, 0.1174465, 0.1429934, 0.1684438, 0.2192044, 0.2698757, 0.3403902, 0.410834, 0.5273472, 0.643798, 0.8387749, 1.033732, 1.358653, 1.68356, 2.225007, 2.766521", \
          "0.07344796, 0.08668975, 0.09976791, 0.1256419, 0.1513013, 0.1768437, 0.2277365, 0.2784849, 0.3490872, 0.4196121, 0.5361458, 0.6526553, 0.8476724, 1.042643, 1.367594, 1.692502, 2.233985, 2.775478", \
          "0.08138224, 0.09457307, 0.1076371, 0.1335315, 0.159238, 0.1848245, 0.2358001, 0.2866213, 0.3572741, 0.4278217, 0.5444304, 0.6609564, 0.8560151, 1.051019, 1.375992, 1.700927, 2.242452, 2.78396", \
          "0.08894083, 0.1020761, 0.115109, 0.1409813, 0.1666986, 0.1923106, 0.2433285, 0.2941912, 0.3648969, 0.4354899, 0.552124, 0.6686914, 0.8637644, 1.058786, 1.383784, 1.708744, 2.250267, 2.791792", \
          "0.0962183, 0.1093152, 0.1223172, 0.1481611, 0.1738679, 0.1994842, 0.2505309, 0.3014074, 0.3721571, 0.4427901, 0.5594499, 0.6760389, 0.871163, 1.066211, 1.391224, 1.716158, 2.25774, 2.79925", \
          "0.1095638, 0.1232168, 0.1361972, 0.1619828, 0.1876635, 0.2132673, 0.2643335, 0.3152515, 0.3860388, 0.4567124, 0.5734298, 0.6900573, 0.8852282, 1.08032, 1.405372, 1.730361, 2.271936, 2.813476", \
          "0.1203873, 0.1357211, 0.1497007, 0.1755339, 0.2011927, 0.226789, 0.277843, 0.3287702, 0.3995905, 0.4702926, 0.5870625, 0.7037303, 0.8989415, 1.094037, 1.419125, 1.744149, 2.285755, 2.827312", \
          "0.1386082, 0.1563786, 0.1724805, 0.2016837, 0.2280139, 0.2536056, 0.3046663, 0.3556137, 0.4264403, 0.4971841, 0.6140286, 0.7307389, 0.9259962, 1.121184, 1.446332, 1.771374, 2.313042, 2.854638", \
          "0.1534191, 0.1736616, 0.1917463, 0.2240418, 0.2531711, 0.2801986, 0.3313335, 0.3823077, 0.4531649, 0.5239173, 0.6408075, 0.7575674, 0.9528965, 1.148106, 1.47331, 1.798405, 2.340104, 2.881716", \
          "0.1762826, 0.2013652, 0.2233806, 0.2618473, 0.295756, 0.3268166, 0.3835725, 0.4355872, 0.5065608, 0.5773915, 0.6943446, 0.8111565, 1.006588, 1.201834, 1.527137, 1.852306, 2.394099, 2.935741", \
          "0.1932551, 0.2228482, 0.2486034, 0.293047, 0.3316357, 0.3665501, 0.429449, 0.4865012, 0.5597971, 0.6307565, 0.7478262, 0.8647277, 1.060215, 1.255551, 1.58092, 1.906109, 2.447945, 2.989687", \
          "0.2174473, 0.254879, 0.2872914, 0.3426879, 0.3900878, 0.4323576, 0.5071107, 0.5735416, 0.65755, 0.735087, 0.8544909, 0.9716201, 1.167343, 1.362813, 1.688322, 2.013603, 2.555619, 3.097395", \
          "0.2350069, 0.2788602, 0.3168556, 0.3817287, 0.4370233, 0.4860501, 0.5719324, 0.6473038, 0.7414208, 0.8272604, 0.9575998, 1.078291, 1.274412, 1.470059, 1.795692, 2.121103, 2.663226, 3.205117", \
          "0.2624078, 0.316004, 0.3626665, 0.4427126, 0.5111362, 0.5717593, 0.6774065, 0.7691557, 0.8821916, 0.983745, 1.135385, 1.273603, 1.48609, 1.684182, 2.010478, 2.336175, 2.878485, 3.420524", \
          "0.2854765, 0.346371, 0.3996253, 0.4914492, 0.5703176, 0.6404211, 0.7627484, 0.8688799, 0.999013, 1.115065, 1.286706, 1.441402, 1.676401, 1.891759, 2.224829, 2.551031, 3.093762, 3.635912" \
        );
      }
      rise_transition (delay_template_15x18) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.04529296, 0.06274261, 0.08017061, 0.1150035, 0.1498223, 0.184631, 0.2542196, 0.3238052, 0.4207897, 0.5177357, 0.6779649, 0.8382231, 1.106442, 1.374793, 1.821801, 2.26908, 3.014329, 3.759467", \
          "0.0452994, 0.06274551, 0.08017034, 0.1150115, 0.1498101, 0.1846164, 0.2542333, 0.323853, 0.4207759, 0.5176677, 0.6780032, 0.8382331, 1.106407, 1.374666, 1.821954, 2.2691, 3.014272, 3.759595", \
          "0.04532626, 0.06274928, 0.08018031, 0.1150022, 0.1498181, 0.1846345, 0.2542235, 0.3237947, 0.4207722, 0.5177491, 0.6779343, 0.8381309, 1.106445, 1.374775, 1.821955, 2.269041, 3.014325, 3.759581", \
          "0.04547727, 0.06279324, 0.08019307, 0.1150093, 0.1498281, 0.184631, 0.2542404, 0.323847, 0.4207907, 0.5177372, 0.6780061, 0.8381859, 1.106514, 1.374675, 1.821884, 2.269066, 3.014306, 3.759641", \
          "0.04653935, 0.06307342, 0.08027156, 0.1150199, 0.1498292, 0.1846343, 0.2542192, 0.3238502, 0.4207832, 0.5176433, 0.6780054, 0.8381265, 1.106464, 1.374758, 1.82196, 2.269081, 3.014385, 3.759617", \
          "0.05074263, 0.06627949, 0.08235502, 0.1154687, 0.1498671, 0.1846304, 0.2542222, 0.3238153, 0.4207898, 0.5176548, 0.6779979, 0.8382289, 1.106431, 1.374799, 1.821882, 2.269083, 3.01438, 3.759628", \
          "0.05647606, 0.07093391, 0.08623381, 0.1181379, 0.1511305, 0.184848, 0.2542372, 0.3238403, 0.4207883, 0.5176979, 0.6779423, 0.83813, 1.10651, 1.374809, 1.821961, 2.269107, 3.014193, 3.759529", \
          "0.06712808, 0.0828344, 0.0972892, 0.1265974, 0.1576155, 0.1896931, 0.2558796, 0.3239404, 0.4207187, 0.517746, 0.6780252, 0.8382571, 1.106494, 1.374813, 1.821999, 2.269055, 3.014227, 3.759461", \
          "0.07766111, 0.09402191, 0.1094917, 0.1382984, 0.1672663, 0.1976951, 0.2612244, 0.3270908, 0.4212942, 0.517732, 0.6780439, 0.8382444, 1.106571, 1.374811, 1.821964, 2.269068, 3.014412, 3.759446", \
          "0.09867434, 0.1164382, 0.1329153, 0.1637256, 0.1928309, 0.2205131, 0.2787769, 0.3404137, 0.4298602, 0.5220493, 0.678494, 0.8382723, 1.106602, 1.374824, 1.821976, 2.269193, 3.014216, 3.759477", \
          "0.1191835, 0.1383556, 0.1559354, 0.1882972, 0.2184496, 0.2473618, 0.3028059, 0.3603933, 0.4451708, 0.533548, 0.6847943, 0.8401743, 1.106502, 1.374807, 1.822024, 2.268984, 3.014234, 3.759724", \
          "0.1582718, 0.1799979, 0.1996818, 0.2353139, 0.2678976, 0.2986717, 0.357051, 0.4127637, 0.4893487, 0.5703173, 0.7115844, 0.8588398, 1.114019, 1.37608, 1.821935, 2.269044, 3.014508, 3.759779", \
          "0.1948545, 0.2186884, 0.2403777, 0.2793417, 0.3145537, 0.3473522, 0.4087793, 0.4667363, 0.5442734, 0.6198316, 0.7518089, 0.8911314, 1.135634, 1.388955, 1.823988, 2.269146, 3.014573, 3.759714", \
          "0.2602086, 0.2879725, 0.3133872, 0.3589109, 0.3996224, 0.4369572, 0.505384, 0.5684142, 0.6511974, 0.7303553, 0.856611, 0.9824436, 1.20679, 1.443434, 1.856159, 2.283174, 3.015042, 3.759838", \
          "0.3165931, 0.3481342, 0.3771177, 0.4290018, 0.4752976, 0.5172704, 0.5933629, 0.6621908, 0.7508816, 0.8346153, 0.9663607, 1.093078, 1.30286, 1.524592, 1.915597, 2.325356, 3.033803, 3.762886" \
        );
      }
      cell_fall (delay_template_15x18) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.03362425, 0.03939399, 0.04497122, 0.05582854, 0.06647716, 0.07701569, 0.09791701, 0.1186911, 0.1475158, 0.1762704, 0.2237433, 0.2711549, 0.3504773, 0.4297427, 0.5618094, 0.6938329, 0.9138, 1.133781", \
          "0.0422558, 0.04806354, 0.05368331, 0.06460564, 0.07529811, 0.08586745, 0.1068074, 0.1276053, 0.1564525, 0.1852199, 0.2327043, 0.2801271, 0.3594511, 0.438735, 0.5708028, 0.7028148, 0.9227901, 1.142749", \
          "0.05122856, 0.05695853, 0.06257025, 0.0735169, 0.08423635, 0.09482606, 0.1157952, 0.1366129, 0.165477, 0.1942587, 0.2417581, 0.2891874, 0.3685217, 0.4478065, 0.5798816, 0.7118946, 0.9318873, 1.151886", \
          "0.06003322, 0.06604192, 0.07158742, 0.08251011, 0.09323861, 0.1038403, 0.124829, 0.1456594, 0.1745352, 0.2033281, 0.2508353, 0.2982746, 0.3776126, 0.4569049, 0.5889836, 0.721, 0.9409851, 1.160986", \
          "0.06779735, 0.07472864, 0.08072216, 0.09157292, 0.1022913, 0.1128968, 0.1338937, 0.1547319, 0.1836172, 0.2124167, 0.2599331, 0.3073755, 0.3867188, 0.4660149, 0.5980994, 0.7301324, 0.9501235, 1.170092", \
          "0.08118276, 0.08969361, 0.0970607, 0.1095905, 0.1203821, 0.1309652, 0.1519582, 0.1728001, 0.2016911, 0.2304914, 0.278012, 0.3254633, 0.40482, 0.4841091, 0.6162033, 0.7482283, 0.9682414, 1.18822", \
          "0.09271353, 0.1026424, 0.1112449, 0.1258751, 0.1382529, 0.1491438, 0.1701043, 0.1909349, 0.2198168, 0.2486141, 0.2961333, 0.3435786, 0.422932, 0.50223, 0.63432, 0.7663576, 0.9863721, 1.206315", \
          "0.112259, 0.1247078, 0.1355191, 0.1539238, 0.1694839, 0.1831403, 0.2066394, 0.2275008, 0.2563482, 0.2851131, 0.332603, 0.3800276, 0.4593622, 0.5386458, 0.6707261, 0.8027542, 1.022772, 1.24273", \
          "0.1286222, 0.1432892, 0.1560569, 0.1778233, 0.1962365, 0.2123893, 0.2401362, 0.2638071, 0.293009, 0.3217419, 0.3691763, 0.4165636, 0.495854, 0.5751177, 0.7071739, 0.8392003, 1.059194, 1.279163", \
          "0.1555295, 0.1740358, 0.1902148, 0.217893, 0.2413572, 0.2619559, 0.2973124, 0.327408, 0.3635901, 0.3951725, 0.4427231, 0.4900049, 0.5691815, 0.648356, 0.7803209, 0.912282, 1.132221, 1.352138", \
          "0.1774643, 0.199255, 0.2183726, 0.2511979, 0.2791005, 0.3036225, 0.3457562, 0.3816068, 0.4246432, 0.4621421, 0.5159728, 0.5637202, 0.6427544, 0.7218128, 0.8536418, 0.985508, 1.205343, 1.425196", \
          "0.2125932, 0.2398749, 0.2639462, 0.3055249, 0.3410679, 0.3724166, 0.4264135, 0.4724216, 0.5276395, 0.5756885, 0.6444867, 0.704066, 0.7902173, 0.8691121, 1.000621, 1.132294, 1.351869, 1.571576", \
          "0.2406768, 0.272519, 0.3007313, 0.3496939, 0.3917472, 0.4289605, 0.4932494, 0.5481715, 0.6141724, 0.671613, 0.7537751, 0.8248578, 0.9273449, 1.015792, 1.148084, 1.279488, 1.498768, 1.718293", \
          "0.2849357, 0.3242412, 0.3592647, 0.4204257, 0.4733171, 0.5203726, 0.602165, 0.6724015, 0.7570999, 0.8309831, 0.9367843, 1.028277, 1.159937, 1.273224, 1.43529, 1.574796, 1.793408, 2.012469", \
          "0.3197509, 0.3651842, 0.4057862, 0.4769853, 0.5388652, 0.59411, 0.6905848, 0.7738161, 0.8745919, 0.9627419, 1.08925, 1.198747, 1.356389, 1.491907, 1.685331, 1.851496, 2.088992, 2.307499" \
        );
      }
      fall_transition (delay_template_15x18) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.02334234, 0.03032992, 0.03727822, 0.05112971, 0.06496167, 0.07878714, 0.1064331, 0.1340626, 0.1725454, 0.2110189, 0.2746299, 0.3382246, 0.4446758, 0.5511336, 0.7284997, 0.9058961, 1.201463, 1.497026", \
          "0.02319169, 0.03021182, 0.03722868, 0.05112232, 0.06496109, 0.07878811, 0.1064328, 0.1340657, 0.1725458, 0.211011, 0.2746279, 0.3382247, 0.444702, 0.5511478, 0.7285072, 0.9058789, 1.201471, 1.497077", \
          "0.02496813, 0.03112408, 0.03757752, 0.05109737, 0.06496428, 0.07879586, 0.1064373, 0.1340668, 0.1725516, 0.2110234, 0.2746327, 0.3382222, 0.4446825, 0.55114, 0.7285004, 0.9058839, 1.201461, 1.496979", \
          "0.02825837, 0.0336419, 0.03946551, 0.0519366, 0.065118, 0.07881052, 0.1064421, 0.1340737, 0.1725495, 0.2110226, 0.2746305, 0.3382237, 0.4447018, 0.5511406, 0.7285, 0.9059082, 1.201466, 1.497024", \
          "0.03255296, 0.03719666, 0.04241652, 0.05391075, 0.06630012, 0.07928202, 0.1064661, 0.1340788, 0.172551, 0.2110197, 0.2746242, 0.3382221, 0.4447019, 0.5511343, 0.7285055, 0.9058927, 1.201485, 1.497094", \
          "0.04091574, 0.04600854, 0.05040558, 0.06007454, 0.07098482, 0.08270191, 0.1077594, 0.1342769, 0.1725704, 0.2110267, 0.2746333, 0.3382139, 0.4446657, 0.5511329, 0.7285011, 0.9059097, 1.201503, 1.497028", \
          "0.04870455, 0.05455233, 0.05957976, 0.06831668, 0.07784812, 0.08838215, 0.1114639, 0.1363565, 0.172948, 0.2110518, 0.2746369, 0.3382256, 0.4446957, 0.5511276, 0.7285322, 0.9058784, 1.201523, 1.497039", \
          "0.06311183, 0.07039121, 0.07656391, 0.08697905, 0.09581567, 0.1042574, 0.123684, 0.1455435, 0.1785698, 0.213699, 0.2748773, 0.3382429, 0.4447042, 0.5511404, 0.7285472, 0.9059033, 1.201524, 1.4971", \
          "0.07627797, 0.08493912, 0.09220646, 0.1043298, 0.1145179, 0.1234899, 0.1402261, 0.1592654, 0.1890391, 0.2214044, 0.2786027, 0.3391554, 0.4447078, 0.5511564, 0.7285218, 0.9058988, 1.20142, 1.496998", \
          "0.1001072, 0.111289, 0.1206729, 0.1360271, 0.1487949, 0.1598567, 0.1789216, 0.1954239, 0.2193779, 0.2466162, 0.2967369, 0.351201, 0.4487252, 0.5516516, 0.7285187, 0.9059133, 1.201521, 1.497069", \
          "0.1214629, 0.1350203, 0.146331, 0.1648507, 0.1800167, 0.1930536, 0.2154063, 0.2344552, 0.2575604, 0.2804873, 0.3241249, 0.3730534, 0.4627447, 0.5591267, 0.7290958, 0.9059099, 1.201531, 1.497052", \
          "0.1592061, 0.1771227, 0.1920514, 0.2162843, 0.2359955, 0.2529795, 0.281295, 0.3052363, 0.3339116, 0.359123, 0.3960947, 0.4351878, 0.5106648, 0.5951481, 0.7486798, 0.9127936, 1.201519, 1.497076", \
          "0.1927475, 0.2144913, 0.2325791, 0.2621703, 0.2862709, 0.3067946, 0.3410565, 0.3695588, 0.4033737, 0.432954, 0.475559, 0.5128798, 0.5766257, 0.6501357, 0.7885509, 0.9398513, 1.211276, 1.497767", \
          "0.2518613, 0.2802611, 0.3041792, 0.3432952, 0.3751751, 0.4022769, 0.4473389, 0.4846976, 0.5285722, 0.5662517, 0.6196655, 0.6663174, 0.7343298, 0.7947497, 0.9058661, 1.034702, 1.273644, 1.532968", \
          "0.3046414, 0.3388211, 0.3675703, 0.4150606, 0.4538063, 0.4869467, 0.5420172, 0.5876802, 0.640649, 0.6863543, 0.7504336, 0.8055804, 0.8850745, 0.9545368, 1.056115, 1.164421, 1.374818, 1.610264" \
        );
      }
    }
    timing () {
      related_pin : "B";
      timing_sense : negative_unate;
      timing_type : combinational;
      cell_rise (delay_template_19x19) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.174, 0.21285, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.05310345, 0.06681528, 0.08014584, 0.09326185, 0.1062533, 0.1320062, 0.1575916, 0.2085097, 0.2592803, 0.3298715, 0.4003764, 0.5169213, 0.6334065, 0.8284257, 1.023401, 1.348304, 1.673247, 2.214756, 2.75625", \
          "0.05892211, 0.07253931, 0.08591396, 0.09911631, 0.1121963, 0.1381276, 0.1638557, 0.2149822, 0.2659028, 0.336605, 0.4072112, 0.5238627, 0.6404159, 0.8354691, 1.030503, 1.35549, 1.68043, 2.221943, 2.76342", \
          "0.06581393, 0.07924411, 0.09253085, 0.1057076, 0.1187921, 0.1447659, 0.1705546, 0.2218114, 0.2728127, 0.3436285, 0.4142957, 0.5310242, 0.6476091, 0.8427499, 1.037818, 1.362808, 1.687773, 2.229353, 2.770878", \
          "0.07314458, 0.08638512, 0.09956695, 0.1126766, 0.1257254, 0.1516808, 0.1774823, 0.2287946, 0.279854, 0.3507324, 0.4214521, 0.538222, 0.6548914, 0.8500658, 1.045145, 1.370219, 1.695199, 2.236768, 2.77832", \
          "0.08074655, 0.09377077, 0.1068416, 0.1198821, 0.1328864, 0.1587856, 0.1845701, 0.235895, 0.2869855, 0.357917, 0.4286801, 0.5455176, 0.6621984, 0.8574367, 1.052557, 1.377613, 1.702637, 2.244242, 2.7858", \
          "0.08683493, 0.1012641, 0.1142201, 0.1271872, 0.1401372, 0.1659758, 0.1917234, 0.2430281, 0.294131, 0.3650946, 0.4358749, 0.5527591, 0.6694662, 0.8647364, 1.059895, 1.385013, 1.710034, 2.251658, 2.793192", \
          "0.09234369, 0.1083852, 0.1217097, 0.1346048, 0.1475014, 0.1732615, 0.1989729, 0.250242, 0.3013429, 0.3723051, 0.443122, 0.5600371, 0.6767797, 0.8720798, 1.067251, 1.392391, 1.71744, 2.259064, 2.800613", \
          "0.1020788, 0.1203479, 0.1359993, 0.1496673, 0.162458, 0.188077, 0.2136843, 0.2648472, 0.3159035, 0.386865, 0.457702, 0.5746404, 0.6914234, 0.8867712, 1.081957, 1.407162, 1.732251, 2.273926, 2.815509", \
          "0.1105492, 0.1308717, 0.148238, 0.1636665, 0.177696, 0.2031586, 0.2286718, 0.2797026, 0.3306843, 0.4016203, 0.4724389, 0.5893898, 0.7061627, 0.9015658, 1.096803, 1.422025, 1.74714, 2.288843, 2.830421", \
          "0.118053, 0.1402621, 0.1592342, 0.1760563, 0.1913374, 0.2183865, 0.2438052, 0.2946978, 0.3455958, 0.4164612, 0.4872499, 0.6042062, 0.7209927, 0.9163833, 1.111631, 1.436917, 1.762045, 2.303762, 2.845407", \
          "0.1309715, 0.1565546, 0.1784324, 0.1978177, 0.215391, 0.2466825, 0.2743699, 0.3250101, 0.3757419, 0.4464339, 0.5171333, 0.6340098, 0.7507935, 0.9461787, 1.141462, 1.466735, 1.791883, 2.333672, 2.875301", \
          "0.151549, 0.1826998, 0.2094827, 0.2332674, 0.2548273, 0.2931637, 0.3269382, 0.3855932, 0.4369022, 0.5072621, 0.5777046, 0.694327, 0.8109465, 1.006242, 1.201466, 1.526715, 1.851858, 2.393647, 2.935388", \
          "0.1679396, 0.2035938, 0.2344016, 0.2618596, 0.2868164, 0.3312191, 0.3703342, 0.4380974, 0.4966245, 0.5687063, 0.6389196, 0.7552199, 0.8716519, 1.06671, 1.261806, 1.586976, 1.912096, 2.453818, 2.995553", \
          "0.181754, 0.2211903, 0.2554385, 0.2860503, 0.313945, 0.3636917, 0.4075765, 0.4835687, 0.5490604, 0.6290137, 0.7004605, 0.8164606, 0.932648, 1.127413, 1.32238, 1.647368, 1.972377, 2.514112, 3.055727", \
          "0.193798, 0.2365653, 0.2738186, 0.3072232, 0.3377219, 0.3922239, 0.4403897, 0.5239018, 0.5958375, 0.6834976, 0.7611691, 0.8779965, 0.9939435, 1.188452, 1.383198, 1.707991, 2.032912, 2.574446, 3.116073", \
          "0.2143079, 0.2627641, 0.3051659, 0.3432869, 0.3782625, 0.4410068, 0.4966811, 0.5935077, 0.677048, 0.7787581, 0.868617, 0.999774, 1.117226, 1.311142, 1.505432, 1.829746, 2.154343, 2.695598, 3.237033", \
          "0.2314435, 0.284793, 0.3315295, 0.3737284, 0.4124122, 0.4821639, 0.5443004, 0.652674, 0.746468, 0.8606815, 0.9615929, 1.10857, 1.238384, 1.434527, 1.628387, 1.952101, 2.276305, 2.817139, 3.358314", \
          "0.246347, 0.3039514, 0.354536, 0.4002154, 0.4422572, 0.5181326, 0.5859109, 0.7045606, 0.8074437, 0.9330181, 1.044041, 1.205607, 1.348021, 1.558046, 1.751778, 2.07493, 2.398701, 2.939062, 3.479858", \
          "0.271338, 0.3363696, 0.3934893, 0.4452513, 0.4929422, 0.5793435, 0.6567136, 0.7929917, 0.9117162, 1.057303, 1.186209, 1.374092, 1.539482, 1.78265, 1.996836, 2.321668, 2.644599, 3.183813, 3.723995" \
        );
      }
      rise_transition (delay_template_19x19) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.174, 0.21285, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.04526251, 0.06272939, 0.08016901, 0.09759784, 0.1150105, 0.1498294, 0.1846202, 0.2542349, 0.3237996, 0.4207924, 0.5176971, 0.6778981, 0.8381547, 1.106453, 1.374783, 1.82193, 2.268942, 3.014229, 3.759591", \
          "0.04523026, 0.06272282, 0.08016967, 0.09759766, 0.1150082, 0.1498103, 0.1846198, 0.2542444, 0.323828, 0.4207298, 0.5177505, 0.6778857, 0.8382354, 1.10651, 1.374796, 1.821914, 2.269056, 3.014353, 3.759558", \
          "0.04540434, 0.06267849, 0.0801581, 0.09759254, 0.1150023, 0.1498138, 0.1846237, 0.2542086, 0.3238064, 0.4207715, 0.5177089, 0.6779426, 0.8381701, 1.106459, 1.374804, 1.821816, 2.269106, 3.014375, 3.759642", \
          "0.04829642, 0.06360864, 0.08007454, 0.09756221, 0.1149937, 0.1498256, 0.1846295, 0.2542101, 0.3238148, 0.4207633, 0.5177467, 0.6779961, 0.8381671, 1.106514, 1.374679, 1.821925, 2.269073, 3.014203, 3.759481", \
          "0.05222171, 0.06632964, 0.08172419, 0.09792641, 0.1149553, 0.1498143, 0.1846306, 0.2542305, 0.323808, 0.4207847, 0.5177354, 0.6779738, 0.8381123, 1.106493, 1.374809, 1.821885, 2.269123, 3.014331, 3.759571", \
          "0.0567944, 0.06983048, 0.08432254, 0.09976535, 0.1158769, 0.1497938, 0.1846276, 0.2542431, 0.3238086, 0.4207874, 0.5177261, 0.6779778, 0.8382014, 1.106458, 1.37471, 1.821938, 2.268936, 3.014371, 3.75947", \
          "0.06185293, 0.07391808, 0.08758176, 0.1022942, 0.1177755, 0.1503191, 0.1846093, 0.2542375, 0.3238084, 0.4207389, 0.5177381, 0.677915, 0.8382122, 1.106535, 1.374741, 1.82186, 2.269095, 3.014363, 3.759495", \
          "0.07136328, 0.08330562, 0.09551146, 0.1089485, 0.1232438, 0.1537491, 0.1860408, 0.2542308, 0.3238544, 0.4207414, 0.517715, 0.6780078, 0.8381412, 1.106393, 1.374831, 1.821948, 2.269127, 3.014229, 3.7594", \
          "0.0790033, 0.09351277, 0.1048201, 0.1171233, 0.1303768, 0.1590823, 0.1897098, 0.2550094, 0.323846, 0.4207989, 0.5177145, 0.6780045, 0.8381848, 1.106482, 1.37483, 1.82185, 2.269105, 3.014259, 3.759614", \
          "0.08631875, 0.1017056, 0.1149982, 0.1263171, 0.1387134, 0.165717, 0.1948655, 0.257672, 0.3242751, 0.4207537, 0.5177289, 0.6780125, 0.8382031, 1.106541, 1.374693, 1.821992, 2.269049, 3.014299, 3.759604", \
          "0.09990485, 0.1171416, 0.1321583, 0.1458098, 0.1576393, 0.1818296, 0.2084869, 0.2666609, 0.329413, 0.4215974, 0.5177523, 0.6780439, 0.8382753, 1.106574, 1.374768, 1.822002, 2.26905, 3.014407, 3.759576", \
          "0.123795, 0.1447211, 0.1626796, 0.1786392, 0.1932536, 0.2198836, 0.2434269, 0.294201, 0.3504565, 0.4346753, 0.5237575, 0.6784005, 0.8383216, 1.106597, 1.374873, 1.821916, 2.269136, 3.014435, 3.759693", \
          "0.1447065, 0.1688539, 0.1894335, 0.207859, 0.2244977, 0.2544309, 0.2812278, 0.329368, 0.3802758, 0.4576807, 0.5408073, 0.6868169, 0.8400467, 1.106598, 1.374847, 1.82191, 2.269201, 3.014239, 3.75969", \
          "0.1636023, 0.1906796, 0.2138354, 0.2343474, 0.2528884, 0.2859355, 0.3154282, 0.3678261, 0.4153982, 0.4871625, 0.5648285, 0.7032494, 0.8497624, 1.107609, 1.374869, 1.821906, 2.269239, 3.01442, 3.759597", \
          "0.18116, 0.2107524, 0.2361368, 0.2586137, 0.2790954, 0.3152531, 0.347377, 0.4037983, 0.4537193, 0.5210183, 0.5941508, 0.7253643, 0.8657882, 1.114695, 1.375427, 1.822121, 2.269253, 3.01426, 3.759779", \
          "0.2137342, 0.2475556, 0.2766693, 0.3026934, 0.3264742, 0.3684421, 0.4055262, 0.4698879, 0.5261532, 0.5964073, 0.6627884, 0.7821321, 0.9115235, 1.14415, 1.391028, 1.823116, 2.269338, 3.01452, 3.759723", \
          "0.2438122, 0.2809977, 0.3136494, 0.3427675, 0.3690983, 0.4164898, 0.4580141, 0.5298836, 0.5922433, 0.669285, 0.7390915, 0.8500852, 0.9700444, 1.188241, 1.422491, 1.836581, 2.270601, 3.014622, 3.759876", \
          "0.2720725, 0.3127266, 0.3477694, 0.3797106, 0.4087077, 0.4604678, 0.5062881, 0.5853498, 0.6534075, 0.7371109, 0.8123338, 0.9249239, 1.037759, 1.243402, 1.465737, 1.86312, 2.282942, 3.014619, 3.759586", \
          "0.3251382, 0.3708671, 0.4114497, 0.447486, 0.4808126, 0.5404809, 0.5934992, 0.6855996, 0.7647994, 0.8611608, 0.9466467, 1.073273, 1.187664, 1.374774, 1.577313, 1.94462, 2.337856, 3.03268, 3.760627" \
        );
      }
      cell_fall (delay_template_19x19) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.174, 0.21285, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.02828665, 0.03394016, 0.0393876, 0.0447276, 0.05000526, 0.06045605, 0.07083893, 0.09149791, 0.1121036, 0.140753, 0.1693878, 0.2167036, 0.2640324, 0.3432229, 0.4224051, 0.5543604, 0.6863218, 0.9062137, 1.126134", \
          "0.03683576, 0.04250935, 0.04802106, 0.05342712, 0.05876326, 0.06931344, 0.07976166, 0.1005142, 0.1211679, 0.1498737, 0.1785343, 0.2258885, 0.273231, 0.3524507, 0.4316098, 0.5635655, 0.6955292, 0.915498, 1.135408", \
          "0.04537248, 0.05132651, 0.05682132, 0.06223684, 0.0675927, 0.07818507, 0.08867263, 0.1094817, 0.130179, 0.1589224, 0.1876067, 0.2349901, 0.2823408, 0.3615502, 0.440796, 0.5727487, 0.7046953, 0.924678, 1.144597", \
          "0.05242602, 0.05976785, 0.06576678, 0.07116136, 0.0765124, 0.08711311, 0.0976194, 0.1184666, 0.1391959, 0.167969, 0.1966701, 0.244075, 0.2914267, 0.3706893, 0.4498781, 0.5819111, 0.7138549, 0.9337944, 1.153687", \
          "0.05857697, 0.06705818, 0.07407885, 0.08015488, 0.08551401, 0.09610216, 0.1066119, 0.1274764, 0.1482244, 0.1770111, 0.2057319, 0.2531506, 0.3005246, 0.3797894, 0.4590202, 0.5910068, 0.7230251, 0.9429732, 1.162793", \
          "0.06403596, 0.07356704, 0.08145783, 0.08828577, 0.09436324, 0.1050764, 0.1155768, 0.1364463, 0.1571964, 0.1860061, 0.214733, 0.2621755, 0.3095534, 0.3888267, 0.4680761, 0.6000518, 0.7320758, 0.9519865, 1.171896", \
          "0.06900071, 0.0795174, 0.08823075, 0.09576722, 0.1024692, 0.1140971, 0.1245797, 0.1454399, 0.1661968, 0.1950042, 0.2237452, 0.2711962, 0.3185894, 0.3978717, 0.4771258, 0.6091121, 0.7411047, 0.9610926, 1.181009", \
          "0.07781836, 0.09015444, 0.1003865, 0.109243, 0.1171141, 0.1307944, 0.1425732, 0.1634974, 0.1842434, 0.21305, 0.2417995, 0.2892538, 0.3366586, 0.4159573, 0.4951925, 0.6272279, 0.7592588, 0.9791972, 1.199165", \
          "0.08554932, 0.09955726, 0.1111913, 0.1212639, 0.1302186, 0.145776, 0.1591531, 0.1817175, 0.2024264, 0.2312234, 0.2599598, 0.3074076, 0.3548275, 0.4341338, 0.5133948, 0.6454096, 0.7774136, 0.9973897, 1.217291", \
          "0.09245491, 0.1080136, 0.1209483, 0.1321578, 0.142121, 0.1594391, 0.1743119, 0.1994068, 0.2206776, 0.2494388, 0.2781626, 0.3256061, 0.3730092, 0.4523017, 0.5315802, 0.6636451, 0.7956431, 1.015616, 1.235548", \
          "0.1044476, 0.1228131, 0.1381289, 0.1514181, 0.1632461, 0.1838093, 0.2014616, 0.2312067, 0.2561378, 0.2860084, 0.3146751, 0.3620736, 0.4094598, 0.4887304, 0.5680001, 0.7000186, 0.8320456, 1.051993, 1.271872", \
          "0.1237361, 0.1469003, 0.1663214, 0.1832374, 0.1983388, 0.2246012, 0.2472017, 0.2852506, 0.3170817, 0.3548667, 0.38754, 0.4354668, 0.4827436, 0.5619126, 0.6410898, 0.7730874, 0.905035, 1.124923, 1.344875", \
          "0.1391012, 0.1663181, 0.1892714, 0.2093084, 0.2272151, 0.2584912, 0.2854326, 0.3308419, 0.3688283, 0.4138644, 0.4527385, 0.5080834, 0.556342, 0.6353723, 0.7144399, 0.8462857, 0.978139, 1.198039, 1.417905", \
          "0.1519528, 0.1827354, 0.2087706, 0.2315716, 0.251997, 0.2877499, 0.3186056, 0.3707098, 0.4143127, 0.4660058, 0.5105558, 0.5739138, 0.6285273, 0.708948, 0.7879345, 0.9196031, 1.051474, 1.271198, 1.490948", \
          "0.1630622, 0.1970321, 0.2258418, 0.2511339, 0.2738635, 0.3136938, 0.3481254, 0.4063944, 0.4551948, 0.5130941, 0.5629837, 0.6338546, 0.69485, 0.7825545, 0.8615334, 0.9931125, 1.124802, 1.344464, 1.564172", \
          "0.1816269, 0.2211712, 0.2548777, 0.2845727, 0.3113348, 0.3584071, 0.3992758, 0.4686446, 0.5269617, 0.5962276, 0.6559063, 0.7406636, 0.813455, 0.9178832, 1.007598, 1.140423, 1.271853, 1.491225, 1.710747", \
          "0.1968151, 0.2411818, 0.2791185, 0.31267, 0.3429609, 0.396378, 0.4429341, 0.522215, 0.5890161, 0.6685387, 0.7371636, 0.8346251, 0.9182811, 1.038185, 1.140959, 1.287649, 1.419293, 1.638265, 1.857668", \
          "0.2096351, 0.2582983, 0.3000138, 0.3370065, 0.3704252, 0.4295824, 0.4812344, 0.5694586, 0.6440576, 0.7329839, 0.8098537, 0.919078, 1.012894, 1.147252, 1.262251, 1.426176, 1.566932, 1.785692, 2.004748", \
          "0.2303815, 0.2865203, 0.3348402, 0.3777956, 0.4167882, 0.4859613, 0.5465868, 0.6506888, 0.7391052, 0.8449924, 0.9367301, 1.067387, 1.179727, 1.340694, 1.47835, 1.674191, 1.841809, 2.081033, 2.299574" \
        );
      }
      fall_transition (delay_template_19x19) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.174, 0.21285, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.01670721, 0.02359922, 0.03049175, 0.03738625, 0.04427917, 0.05806777, 0.07185271, 0.0994342, 0.1270103, 0.1654231, 0.2038219, 0.2673382, 0.3308776, 0.4372634, 0.5436264, 0.72089, 0.8981775, 1.193621, 1.489133", \
          "0.01736179, 0.02360904, 0.0304923, 0.03738566, 0.04427907, 0.05806769, 0.07185704, 0.09943082, 0.127012, 0.1654174, 0.2038215, 0.2673547, 0.3308748, 0.4372717, 0.5435879, 0.7208615, 0.8981604, 1.193652, 1.489106", \
          "0.02074933, 0.0258161, 0.03161369, 0.03784089, 0.04436006, 0.05806764, 0.07185486, 0.09943329, 0.1270112, 0.1654218, 0.2038309, 0.2673424, 0.3308963, 0.4372309, 0.5436242, 0.7208738, 0.8981215, 1.193647, 1.489128", \
          "0.02555026, 0.02954725, 0.03448835, 0.04000915, 0.04592565, 0.05853806, 0.07185595, 0.09943178, 0.127005, 0.1654285, 0.2038236, 0.2673483, 0.3308885, 0.4372207, 0.5435912, 0.7208919, 0.8981587, 1.193617, 1.489056", \
          "0.03000508, 0.03427452, 0.03841052, 0.04326357, 0.04860826, 0.06026985, 0.0727736, 0.09943126, 0.1270081, 0.1654187, 0.2038301, 0.2673596, 0.3308733, 0.43722, 0.5436294, 0.7208641, 0.8981717, 1.193639, 1.489013", \
          "0.03422671, 0.03903769, 0.04305731, 0.04727957, 0.05208062, 0.06282983, 0.07460126, 0.09999723, 0.1270085, 0.1654156, 0.2038286, 0.2673422, 0.3308726, 0.4372212, 0.5435727, 0.7208657, 0.8981594, 1.193636, 1.489024", \
          "0.03828772, 0.04351937, 0.04799751, 0.05189658, 0.05617969, 0.06604998, 0.077098, 0.1013474, 0.1273737, 0.1654174, 0.20383, 0.2673435, 0.3308777, 0.4372382, 0.5436457, 0.7208657, 0.8981279, 1.193639, 1.489091", \
          "0.0459864, 0.05203163, 0.057142, 0.06167845, 0.06577598, 0.07401322, 0.08367881, 0.1056963, 0.1299607, 0.1659964, 0.2038201, 0.2673555, 0.3308711, 0.4372472, 0.5435998, 0.7208812, 0.8982171, 1.193632, 1.489127", \
          "0.0532527, 0.06010983, 0.065838, 0.07087258, 0.07542301, 0.08351595, 0.09192064, 0.111834, 0.1343953, 0.1685192, 0.2046383, 0.2673549, 0.3308627, 0.4372443, 0.5435798, 0.7208642, 0.8981358, 1.193636, 1.489029", \
          "0.0601247, 0.06777258, 0.0740996, 0.07963128, 0.08463186, 0.09350243, 0.1013347, 0.1192801, 0.1401892, 0.1724791, 0.2071066, 0.2676595, 0.3308705, 0.4372536, 0.543607, 0.7208982, 0.8981822, 1.193637, 1.4891", \
          "0.07293139, 0.0821059, 0.08963916, 0.09615043, 0.1019384, 0.1122095, 0.1211837, 0.1370918, 0.1550492, 0.1837378, 0.215446, 0.2720167, 0.3319879, 0.4372214, 0.543646, 0.7208773, 0.8982211, 1.193656, 1.489054", \
          "0.09595431, 0.1079276, 0.1177385, 0.1261412, 0.1335365, 0.1464274, 0.157537, 0.1766117, 0.1931332, 0.2157165, 0.2420022, 0.2909753, 0.3447985, 0.4416959, 0.5441244, 0.7209339, 0.8981882, 1.193613, 1.489101", \
          "0.1165715, 0.1311122, 0.1429845, 0.1531534, 0.162076, 0.1774637, 0.1906956, 0.2130504, 0.2320958, 0.2552879, 0.2770814, 0.319455, 0.3675135, 0.4562911, 0.552039, 0.7216002, 0.8981901, 1.19365, 1.489092", \
          "0.1355424, 0.1524178, 0.1662249, 0.1780094, 0.1883675, 0.2062418, 0.2213529, 0.246943, 0.268452, 0.2944824, 0.3174103, 0.3542228, 0.3969629, 0.4782135, 0.567848, 0.7285096, 0.8994069, 1.193693, 1.488955", \
          "0.1533738, 0.1723889, 0.187967, 0.2012891, 0.213069, 0.2332216, 0.2503014, 0.2789528, 0.3029133, 0.3315055, 0.3566752, 0.3934714, 0.4313759, 0.5055904, 0.5892199, 0.741843, 0.9053678, 1.193694, 1.489126", \
          "0.1864241, 0.2092623, 0.228147, 0.2442641, 0.258535, 0.2830608, 0.3038165, 0.3382765, 0.3669466, 0.4009037, 0.4305059, 0.47306, 0.5104489, 0.5726897, 0.64511, 0.7824821, 0.9332344, 1.203742, 1.489894", \
          "0.2170914, 0.2432999, 0.2651375, 0.2838851, 0.3003746, 0.328927, 0.3530348, 0.3933282, 0.4264312, 0.465457, 0.4990178, 0.5471407, 0.5893394, 0.6509248, 0.713939, 0.8366776, 0.9755659, 1.229466, 1.501817", \
          "0.2461206, 0.2753044, 0.2998138, 0.3208195, 0.3395346, 0.3718608, 0.3992387, 0.444691, 0.4821864, 0.526123, 0.5637885, 0.6172428, 0.6638268, 0.7316291, 0.7917826, 0.9013796, 1.02923, 1.267076, 1.525769", \
          "0.3004381, 0.3351052, 0.3640595, 0.3894211, 0.4118653, 0.4510708, 0.4842683, 0.5396107, 0.5851071, 0.6385025, 0.6839682, 0.7480926, 0.8031658, 0.8823739, 0.9519441, 1.053183, 1.160082, 1.369146, 1.6038" \
        );
      }
    }
  }
  pin (A) {
    direction : input;
    capacitance : 0.003477307;
    rise_capacitance : 0.003409998;
    fall_capacitance : 0.003477307;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0023873, 0.0024329, 0.0025055, 0.0025695, 0.0026335, 0.0026841, 0.0027338, 0.0027829, 0.0028301, 0.0028782");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0022765, 0.0023201, 0.0023747, 0.0024186, 0.0024791, 0.0025548, 0.0026675, 0.0028198, 0.0029491, 0.0030113");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0024609, 0.0025613, 0.0028446, 0.003296, 0.0041451, 0.0048715, 0.0049115, 0.0048829, 0.0048359, 0.0047799");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0024495, 0.002574, 0.0029555, 0.0034525, 0.0041089, 0.0049286, 0.0053152, 0.0051079, 0.0048972, 0.0047961");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0073898, 0.0071252, 0.0065193, 0.005683, 0.0042507, 0.0030363, 0.0028544, 0.0027783, 0.0027346, 0.0027045");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0080211, 0.0077251, 0.0070167, 0.0061614, 0.0050255, 0.0036061, 0.0027438, 0.0026742, 0.0026665, 0.0026622");
      }
    }
  }
  pin (B) {
    direction : input;
    capacitance : 0.003557079;
    rise_capacitance : 0.003557079;
    fall_capacitance : 0.003556842;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0019741, 0.0020998, 0.0023197, 0.0024852, 0.0026198, 0.0027103, 0.0027905, 0.0028655, 0.0029382, 0.0030148");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0020743, 0.0022007, 0.0023468, 0.0024299, 0.0024994, 0.0025519, 0.0026032, 0.0026559, 0.0027104, 0.0027705");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0024538, 0.0027614, 0.0033534, 0.0042138, 0.005519, 0.0056554, 0.0055331, 0.0054134, 0.0052952, 0.0051692");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0021229, 0.0022302, 0.002528, 0.0030783, 0.0041652, 0.0053937, 0.0056806, 0.0056241, 0.0055465, 0.005454");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0091693, 0.0083937, 0.0069559, 0.005252, 0.0029573, 0.0025263, 0.0025089, 0.0025002, 0.0024955, 0.0024927");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0094145, 0.0089374, 0.0081252, 0.0070917, 0.0052873, 0.0033124, 0.0027531, 0.0027064, 0.0026868, 0.0026752");
      }
    }
  }
}

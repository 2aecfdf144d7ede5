/* written by unwound-rc characterise: sg13g2_nand2_1 at slow_1p08V_125C */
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
      cell_rise (delay_template_18x19) {
        index_1 ("0.0186, 0.0381, 0.04785, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.03108306, 0.0376852, 0.04407845, 0.0503566, 0.05656948, 0.06887663, 0.08110132, 0.1054305, 0.129684, 0.1634124, 0.1971017, 0.252813, 0.3084649, 0.4016938, 0.4948843, 0.6502013, 0.8055119, 1.06426, 1.323159", \
          "0.03936691, 0.04593704, 0.05236773, 0.05870148, 0.06496638, 0.07737062, 0.08966861, 0.1140981, 0.1384146, 0.1722039, 0.2059315, 0.2616602, 0.3173824, 0.410621, 0.5038011, 0.6591551, 0.8144118, 1.073261, 1.332143", \
          "0.04367182, 0.05019131, 0.05660817, 0.06294419, 0.06922067, 0.08164387, 0.09396403, 0.1184329, 0.1427773, 0.176589, 0.2103375, 0.2660861, 0.3218075, 0.4150637, 0.5082741, 0.6635872, 0.8189389, 1.077757, 1.336607", \
          "0.04803703, 0.05450462, 0.06090007, 0.067229, 0.07350646, 0.08594512, 0.09827744, 0.1227713, 0.1471392, 0.1809606, 0.2147418, 0.2705151, 0.3262326, 0.4194822, 0.5126802, 0.668068, 0.8233562, 1.08222, 1.34107", \
          "0.05520666, 0.06313055, 0.069589, 0.07589262, 0.08215942, 0.09460128, 0.1069537, 0.1314802, 0.1558832, 0.1897441, 0.2235388, 0.2793263, 0.3350925, 0.4283688, 0.5216069, 0.6769182, 0.8322678, 1.091094, 1.349945", \
          "0.06140908, 0.07053654, 0.07815773, 0.08464812, 0.09089624, 0.1033259, 0.1156782, 0.1402199, 0.164647, 0.1985431, 0.2323524, 0.2881855, 0.3439482, 0.437244, 0.5304942, 0.6858569, 0.8411714, 1.100056, 1.358851", \
          "0.0717987, 0.08308348, 0.09250233, 0.1006952, 0.1080111, 0.1207791, 0.1331182, 0.1576714, 0.18211, 0.2160355, 0.2498734, 0.3057353, 0.3615258, 0.4548662, 0.5481114, 0.703518, 0.8588526, 1.117786, 1.376632", \
          "0.08044402, 0.09366542, 0.1047043, 0.114301, 0.1228679, 0.1378168, 0.1506643, 0.175199, 0.1996395, 0.2335803, 0.2674211, 0.3233288, 0.3791387, 0.4724985, 0.5657483, 0.7211772, 0.8765717, 1.135457, 1.394292", \
          "0.09448782, 0.1111277, 0.1250477, 0.1371585, 0.147966, 0.1668129, 0.1830629, 0.2105672, 0.2350056, 0.2689393, 0.3027954, 0.358707, 0.4145404, 0.5079279, 0.6012395, 0.7566524, 0.9120754, 1.171011, 1.429788", \
          "0.1057027, 0.1252816, 0.1417314, 0.1560695, 0.1688721, 0.191193, 0.2104341, 0.2429653, 0.2703329, 0.304415, 0.3382846, 0.3941725, 0.4500004, 0.543423, 0.6367267, 0.7922038, 0.9476343, 1.206507, 1.465432", \
          "0.1231595, 0.1477062, 0.1684693, 0.1866495, 0.202922, 0.2313679, 0.2559139, 0.2973831, 0.3321944, 0.3736323, 0.4095145, 0.4654535, 0.5212887, 0.6146597, 0.7080189, 0.8634892, 1.018866, 1.27785, 1.536763", \
          "0.1365738, 0.165226, 0.1896094, 0.2110454, 0.2303134, 0.2640681, 0.2932605, 0.342651, 0.3841104, 0.433381, 0.4760042, 0.5367928, 0.5926587, 0.686079, 0.7793659, 0.9347947, 1.090253, 1.349166, 1.608059", \
          "0.1474328, 0.1796267, 0.2071513, 0.2314495, 0.2533213, 0.2918037, 0.3251778, 0.3817112, 0.4292267, 0.4856949, 0.5344935, 0.6039885, 0.6640016, 0.7574329, 0.8507851, 1.006224, 1.161595, 1.420471, 1.679374", \
          "0.1565367, 0.1918798, 0.2221845, 0.2490224, 0.2732606, 0.3159862, 0.3531435, 0.4162624, 0.4693965, 0.5325496, 0.5871072, 0.6647482, 0.7316858, 0.8288485, 0.9222171, 1.077643, 1.233024, 1.491923, 1.750749", \
          "0.171034, 0.2118589, 0.2470592, 0.2783196, 0.3066579, 0.3568585, 0.400729, 0.475615, 0.538891, 0.6142287, 0.6793806, 0.7720444, 0.8518137, 0.9664334, 1.065081, 1.220623, 1.375937, 1.634779, 1.893625", \
          "0.1821503, 0.227687, 0.2670545, 0.3021592, 0.3340667, 0.3907409, 0.4404425, 0.5256643, 0.5979658, 0.6842833, 0.7590252, 0.8654243, 0.956968, 1.088338, 1.201171, 1.363593, 1.51904, 1.777767, 2.036566", \
          "0.1909376, 0.2406311, 0.2837045, 0.3221869, 0.3572476, 0.4196655, 0.4746124, 0.5691172, 0.6495743, 0.745903, 0.8294485, 0.9485177, 1.051018, 1.198073, 1.324198, 1.504252, 1.662059, 1.920939, 2.179646", \
          "0.2035765, 0.2605092, 0.3100319, 0.3544017, 0.3949521, 0.4673735, 0.5314005, 0.6421324, 0.7368785, 0.8510126, 0.9503889, 1.092401, 1.214903, 1.390688, 1.541406, 1.756152, 1.940298, 2.207055, 2.465866" \
        );
      }
      rise_transition (delay_template_18x19) {
        index_1 ("0.0186, 0.0381, 0.04785, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.02227536, 0.03092427, 0.03957357, 0.04822359, 0.05686644, 0.07416766, 0.09147656, 0.126078, 0.1606604, 0.2088787, 0.2571186, 0.3368689, 0.416477, 0.5501022, 0.6835334, 0.9060759, 1.128437, 1.499231, 1.869615", \
          "0.02274621, 0.03092321, 0.03957379, 0.04821599, 0.05687201, 0.07417541, 0.09147368, 0.1260791, 0.1606676, 0.2088878, 0.2571245, 0.3367671, 0.4166123, 0.5501496, 0.6834241, 0.905963, 1.128387, 1.499168, 1.869645", \
          "0.02418154, 0.03157174, 0.03960238, 0.04822254, 0.05687022, 0.07416344, 0.09147675, 0.1260802, 0.1606705, 0.2088958, 0.257097, 0.3367733, 0.4165984, 0.5501483, 0.6835958, 0.9060376, 1.12841, 1.499049, 1.869813", \
          "0.02609569, 0.03286085, 0.04041464, 0.04843381, 0.05686783, 0.07417192, 0.09147544, 0.1260752, 0.1606554, 0.2088627, 0.2570499, 0.3368776, 0.416587, 0.5500509, 0.6833758, 0.9060765, 1.128538, 1.499057, 1.869824", \
          "0.03088695, 0.03652872, 0.04316727, 0.05042443, 0.0581059, 0.07434767, 0.09147611, 0.1260708, 0.1606771, 0.2088625, 0.2570997, 0.3368047, 0.4166148, 0.550087, 0.6835426, 0.9058769, 1.128274, 1.499224, 1.869985", \
          "0.03628912, 0.04117815, 0.04698713, 0.05354614, 0.06061062, 0.07580063, 0.09195021, 0.1260583, 0.1606668, 0.2089063, 0.2570965, 0.3368612, 0.416625, 0.5500992, 0.6835973, 0.9058947, 1.128526, 1.499066, 1.870004", \
          "0.04533717, 0.05152656, 0.05660659, 0.06193582, 0.0679145, 0.08120561, 0.09577596, 0.1272551, 0.1606905, 0.2089078, 0.2571018, 0.3368617, 0.4165764, 0.5501499, 0.6834959, 0.9060575, 1.12827, 1.499103, 1.869743", \
          "0.05365341, 0.06074227, 0.06683256, 0.07218112, 0.07721202, 0.08885242, 0.1019813, 0.1310406, 0.1625867, 0.2089961, 0.2571276, 0.3368816, 0.4166214, 0.5501596, 0.6834329, 0.9058403, 1.128551, 1.4993, 1.870039", \
          "0.06870326, 0.07755072, 0.0850089, 0.09161532, 0.09762116, 0.1082425, 0.1189388, 0.143756, 0.1717214, 0.2140086, 0.2589375, 0.3368588, 0.4165931, 0.5501148, 0.6835716, 0.9057881, 1.128553, 1.499271, 1.870039", \
          "0.08212875, 0.09268299, 0.1014686, 0.1091974, 0.116138, 0.1284892, 0.1394596, 0.160834, 0.1856632, 0.2242173, 0.2658785, 0.3394675, 0.4166348, 0.550113, 0.683425, 0.905935, 1.128523, 1.499348, 1.869816", \
          "0.1058771, 0.1195355, 0.1308161, 0.140665, 0.149426, 0.1647879, 0.1782289, 0.2014606, 0.2221901, 0.2543693, 0.29042, 0.3560233, 0.4265316, 0.5519836, 0.6836727, 0.9061384, 1.128267, 1.499029, 1.869609", \
          "0.1268243, 0.1432164, 0.1568491, 0.1686639, 0.1791652, 0.197418, 0.2132205, 0.2402012, 0.2634833, 0.2924294, 0.3238182, 0.382302, 0.4467861, 0.5637923, 0.6880127, 0.9058163, 1.128603, 1.499347, 1.870148", \
          "0.1459958, 0.1646969, 0.1804878, 0.194097, 0.2062677, 0.227292, 0.2453941, 0.2760099, 0.3021606, 0.3339439, 0.362774, 0.4153024, 0.4741245, 0.5830466, 0.7008075, 0.9097623, 1.128497, 1.499293, 1.8698", \
          "0.1638057, 0.1848626, 0.2023334, 0.2177328, 0.2314106, 0.2550666, 0.2753845, 0.309615, 0.3385169, 0.373432, 0.4043673, 0.4526935, 0.5069213, 0.608437, 0.7197947, 0.9197213, 1.131463, 1.499301, 1.869668", \
          "0.1968614, 0.2216509, 0.2427765, 0.2610808, 0.2774312, 0.3059583, 0.3303372, 0.3714309, 0.405776, 0.4467449, 0.4826604, 0.5348643, 0.5825662, 0.6715623, 0.7713931, 0.9550738, 1.152735, 1.50286, 1.870247", \
          "0.2274319, 0.255608, 0.2795192, 0.3005701, 0.3193554, 0.352235, 0.3804357, 0.4278493, 0.4674321, 0.514385, 0.5550529, 0.6137522, 0.6654633, 0.7464604, 0.8363509, 1.00513, 1.1903, 1.522088, 1.874933", \
          "0.256249, 0.287414, 0.3137481, 0.3371003, 0.3583503, 0.3950181, 0.4268857, 0.4803574, 0.5248265, 0.5774597, 0.6228608, 0.6878533, 0.7445231, 0.8283995, 0.9102717, 1.065485, 1.239149, 1.554855, 1.892995", \
          "0.3101928, 0.3461858, 0.3775061, 0.4051658, 0.4298916, 0.4736101, 0.5115892, 0.5759292, 0.6298146, 0.6932363, 0.7475968, 0.8248718, 0.8914676, 0.9886225, 1.07422, 1.209962, 1.362415, 1.647246, 1.959316" \
        );
      }
      cell_fall (delay_template_18x19) {
        index_1 ("0.0186, 0.0381, 0.04785, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.04450287, 0.05471585, 0.06464548, 0.07442339, 0.08410751, 0.1033229, 0.1224234, 0.1604567, 0.1983826, 0.251126, 0.3038339, 0.3909341, 0.4779995, 0.6237671, 0.7695325, 1.01242, 1.255304, 1.660102, 2.064904", \
          "0.05112029, 0.06135912, 0.07138234, 0.08126241, 0.09104149, 0.1104139, 0.1296306, 0.1678273, 0.2058605, 0.2587024, 0.3114658, 0.3986426, 0.4857653, 0.6315703, 0.7773253, 1.020278, 1.263168, 1.667976, 2.072766", \
          "0.05475204, 0.06494202, 0.07495891, 0.08485011, 0.09464954, 0.1140615, 0.1333203, 0.1715686, 0.2096431, 0.262531, 0.3153113, 0.4025189, 0.489656, 0.6354961, 0.7812634, 1.024211, 1.267129, 1.671952, 2.076736", \
          "0.05851091, 0.06863579, 0.07862972, 0.08851594, 0.09832234, 0.1177596, 0.1370402, 0.175347, 0.2134439, 0.2663566, 0.3191718, 0.4064086, 0.4935702, 0.6394183, 0.7852088, 1.028158, 1.271075, 1.675904, 2.080681", \
          "0.06630226, 0.0762639, 0.0861807, 0.09603167, 0.1058252, 0.1252721, 0.1445795, 0.1829365, 0.2210955, 0.2740667, 0.3269185, 0.4141889, 0.5013857, 0.6472754, 0.7930929, 1.036074, 1.278997, 1.683845, 2.088622", \
          "0.0733295, 0.08412311, 0.09394043, 0.1037358, 0.113498, 0.1329168, 0.152224, 0.190609, 0.2288009, 0.2818078, 0.3347017, 0.4220192, 0.5092176, 0.6551551, 0.800994, 1.043972, 1.286931, 1.691789, 2.096607", \
          "0.08503425, 0.09817766, 0.1095045, 0.119412, 0.1290774, 0.1483877, 0.1676465, 0.2060091, 0.2442209, 0.2972714, 0.3502144, 0.4375826, 0.5248316, 0.6708038, 0.816675, 1.059684, 1.302683, 1.707569, 2.112412", \
          "0.09503097, 0.1100837, 0.1230067, 0.1345117, 0.1449985, 0.1641527, 0.1833273, 0.2216113, 0.2597976, 0.3128479, 0.3657913, 0.4532029, 0.5404962, 0.6864889, 0.8323996, 1.075456, 1.31845, 1.723349, 2.128209", \
          "0.1117923, 0.1302319, 0.1460241, 0.1600258, 0.1727383, 0.1953968, 0.2153635, 0.2533828, 0.2914363, 0.3444024, 0.3973188, 0.484742, 0.5720326, 0.7180753, 0.8640129, 1.107101, 1.350133, 1.755072, 2.159945", \
          "0.1257017, 0.1470756, 0.1653769, 0.1816117, 0.1963085, 0.2224496, 0.2455065, 0.2856155, 0.3234705, 0.376284, 0.4291034, 0.516444, 0.6037261, 0.7497452, 0.8956841, 1.1388, 1.381811, 1.786775, 2.191652", \
          "0.1485143, 0.1748014, 0.1974007, 0.2174749, 0.2356718, 0.2679615, 0.2963522, 0.3454715, 0.387888, 0.4409209, 0.4934811, 0.5805449, 0.6676426, 0.8135391, 0.9593974, 1.202469, 1.445448, 1.8504, 2.255256", \
          "0.1672307, 0.1975826, 0.2238072, 0.2471208, 0.2683086, 0.3059224, 0.3390007, 0.3961012, 0.4452049, 0.5050804, 0.5585223, 0.6452159, 0.7320867, 0.8777638, 1.023469, 1.266383, 1.509299, 1.914166, 2.318977", \
          "0.1833782, 0.2172456, 0.2465658, 0.2727279, 0.2965193, 0.3388794, 0.3761501, 0.4404578, 0.4957022, 0.5628152, 0.6221985, 0.7102964, 0.7968954, 0.9422528, 1.087769, 1.330495, 1.573346, 1.978086, 2.38286", \
          "0.1977248, 0.2347095, 0.2668034, 0.2954999, 0.3216409, 0.3682393, 0.4093115, 0.4802594, 0.5411574, 0.6150525, 0.680255, 0.7753603, 0.8620361, 1.006994, 1.152346, 1.394847, 1.637512, 2.042125, 2.446827", \
          "0.2227744, 0.2651215, 0.3020305, 0.3351323, 0.3653813, 0.4194244, 0.4672162, 0.550011, 0.6211325, 0.7073772, 0.7832934, 0.8935635, 0.9908115, 1.137364, 1.282115, 1.523993, 1.766315, 2.170553, 2.574938", \
          "0.2443816, 0.2914086, 0.3324248, 0.3693133, 0.4030433, 0.4635562, 0.5171961, 0.6103603, 0.69055, 0.787922, 0.8735292, 0.9977148, 1.10687, 1.267464, 1.412693, 1.65385, 1.895666, 2.29945, 2.703541", \
          "0.2636949, 0.3147636, 0.3594673, 0.3996726, 0.4365587, 0.5027562, 0.5615666, 0.6640486, 0.7524204, 0.8598525, 0.9544108, 1.091476, 1.211745, 1.388151, 1.543466, 1.784308, 2.025579, 2.428735, 2.832542", \
          "0.2973208, 0.3555395, 0.4065649, 0.452603, 0.4948392, 0.5709718, 0.6387998, 0.7574097, 0.8602628, 0.985434, 1.096027, 1.256279, 1.396846, 1.602538, 1.782619, 2.045982, 2.286782, 2.68853, 3.09143" \
        );
      }
      fall_transition (delay_template_18x19) {
        index_1 ("0.0186, 0.0381, 0.04785, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.03273597, 0.04526158, 0.05777651, 0.07028139, 0.08278302, 0.1077793, 0.1327702, 0.1827506, 0.2327222, 0.3023195, 0.3719069, 0.4869931, 0.6020926, 0.7948404, 0.9875617, 1.308784, 1.629974, 2.165333, 2.700637", \
          "0.03272172, 0.04526286, 0.05777593, 0.07028236, 0.08278383, 0.1077809, 0.1327761, 0.1827408, 0.2327281, 0.30232, 0.3719176, 0.4870423, 0.6021478, 0.794867, 0.9875991, 1.308765, 1.629997, 2.165329, 2.700586", \
          "0.03269045, 0.04525335, 0.05776971, 0.07028141, 0.08278473, 0.1077782, 0.1327784, 0.1827483, 0.23272, 0.3023217, 0.3719312, 0.4870408, 0.6021481, 0.7948814, 0.9876037, 1.30882, 1.630014, 2.165288, 2.700713", \
          "0.03375671, 0.04522675, 0.05776398, 0.07027708, 0.08278063, 0.1077826, 0.1327683, 0.1827645, 0.2327145, 0.3023188, 0.3719284, 0.4870443, 0.6021502, 0.7948806, 0.9876067, 1.308824, 1.63, 2.165315, 2.700683", \
          "0.03691358, 0.04725878, 0.05850108, 0.07030123, 0.08277403, 0.1077806, 0.1327756, 0.1827462, 0.2327148, 0.3023242, 0.3719047, 0.4870391, 0.6021469, 0.794868, 0.9876061, 1.30881, 1.629962, 2.165358, 2.700683", \
          "0.04103873, 0.0503501, 0.06073881, 0.07183629, 0.08340814, 0.1077707, 0.1327745, 0.1827535, 0.2327256, 0.3023219, 0.3719225, 0.4870386, 0.6021296, 0.794891, 0.987556, 1.308831, 1.629973, 2.165269, 2.700606", \
          "0.05038198, 0.05856195, 0.06743491, 0.07721961, 0.08765834, 0.1098817, 0.1333522, 0.1827474, 0.2327165, 0.3023209, 0.3719433, 0.487022, 0.6021518, 0.794877, 0.9875387, 1.308823, 1.62999, 2.165341, 2.700558", \
          "0.05836778, 0.06801274, 0.07608162, 0.08471608, 0.09409233, 0.1145569, 0.1365111, 0.1833586, 0.2327201, 0.3023177, 0.3719283, 0.4870118, 0.6021295, 0.7948669, 0.9875935, 1.30877, 1.63004, 2.165376, 2.700656", \
          "0.07314082, 0.08444996, 0.09426559, 0.1032768, 0.1112115, 0.1285077, 0.1477702, 0.1900738, 0.2356728, 0.3025363, 0.3719208, 0.4870582, 0.6021203, 0.7948807, 0.9875939, 1.30882, 1.630007, 2.165329, 2.700589", \
          "0.08643837, 0.0993964, 0.11056, 0.1205814, 0.1297886, 0.1463617, 0.16334, 0.2015621, 0.2437127, 0.3067605, 0.3729643, 0.4870455, 0.6021569, 0.7948454, 0.9875917, 1.308776, 1.630028, 2.165351, 2.700734", \
          "0.1100132, 0.1261906, 0.1398658, 0.152021, 0.1628943, 0.1827374, 0.2004417, 0.2332539, 0.2693924, 0.3254468, 0.385769, 0.491562, 0.6026566, 0.794893, 0.9876143, 1.308799, 1.630047, 2.165375, 2.700707", \
          "0.1308155, 0.1498337, 0.1659019, 0.18006, 0.1928387, 0.2154062, 0.2355073, 0.2709198, 0.3034173, 0.3530924, 0.4080286, 0.5063481, 0.6111376, 0.795896, 0.9876087, 1.308829, 1.630047, 2.165391, 2.700672", \
          "0.1497871, 0.1714207, 0.1896896, 0.2057081, 0.2200871, 0.2453978, 0.2678478, 0.3068738, 0.3413995, 0.3866873, 0.4365874, 0.5280991, 0.6269645, 0.8032067, 0.988866, 1.308809, 1.629991, 2.165303, 2.70064", \
          "0.1674695, 0.1914134, 0.2115553, 0.2294485, 0.2454406, 0.2733867, 0.2980351, 0.3406259, 0.3777442, 0.4242523, 0.4702675, 0.5551988, 0.6482738, 0.8169612, 0.9959067, 1.308915, 1.630049, 2.165396, 2.700756", \
          "0.2001472, 0.2280491, 0.2518866, 0.2728694, 0.2916921, 0.3245979, 0.3535844, 0.4028123, 0.4455054, 0.4978221, 0.5453673, 0.6206321, 0.7038382, 0.8576107, 1.024033, 1.32003, 1.631167, 2.165302, 2.700708", \
          "0.2303104, 0.2616919, 0.288494, 0.3123685, 0.3337693, 0.3711358, 0.4039774, 0.4599907, 0.5078415, 0.5659846, 0.6180879, 0.6957779, 0.770788, 0.9118194, 1.066955, 1.346878, 1.644293, 2.16559, 2.70077", \
          "0.2586803, 0.2931954, 0.3228723, 0.3489171, 0.3727339, 0.4144065, 0.4507399, 0.5130407, 0.5658747, 0.629877, 0.6865022, 0.7699367, 0.8458547, 0.9754765, 1.120121, 1.385188, 1.669922, 2.173755, 2.700693", \
          "0.311856, 0.3517758, 0.386026, 0.4166869, 0.4444738, 0.4933083, 0.5364108, 0.6095657, 0.6718431, 0.7469457, 0.8125741, 0.9084983, 0.9938387, 1.122363, 1.249752, 1.487204, 1.748571, 2.219415, 2.718908" \
        );
      }
    }
    timing () {
      related_pin : "B";
      timing_sense : negative_unate;
      timing_type : combinational;
      cell_rise (delay_template_15x18) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.03700414, 0.04355445, 0.04994471, 0.06248344, 0.07485632, 0.08714299, 0.1115812, 0.1359239, 0.1697435, 0.2035079, 0.2592934, 0.3150428, 0.4083231, 0.501564, 0.6569542, 0.8122747, 1.071185, 1.330071", \
          "0.04535077, 0.05195522, 0.05839707, 0.0710161, 0.08344588, 0.09577375, 0.1202661, 0.1446451, 0.1784982, 0.2122876, 0.2680889, 0.3238434, 0.4171515, 0.5104001, 0.6657744, 0.8211511, 1.079996, 1.338943", \
          "0.05399242, 0.06057472, 0.06702511, 0.07967577, 0.09213567, 0.1044882, 0.1290205, 0.1534213, 0.1873022, 0.2211113, 0.2769359, 0.3326952, 0.4260184, 0.5192624, 0.6746886, 0.8300066, 1.088981, 1.347755", \
          "0.06269483, 0.06932964, 0.07576189, 0.08841656, 0.1008892, 0.1132563, 0.1378107, 0.1622345, 0.1961322, 0.2299557, 0.2857995, 0.3415779, 0.434898, 0.5281818, 0.6835894, 0.8389041, 1.097889, 1.356754", \
          "0.07032341, 0.07798843, 0.08456857, 0.09721233, 0.109689, 0.1220614, 0.1466318, 0.1710662, 0.2049809, 0.2388129, 0.2946577, 0.3504577, 0.443775, 0.5370688, 0.6924755, 0.8478608, 1.106763, 1.365664", \
          "0.08330812, 0.09273203, 0.1008998, 0.1147594, 0.1272423, 0.1396215, 0.1642005, 0.1886476, 0.222579, 0.2564236, 0.3122897, 0.3680912, 0.4614388, 0.5547517, 0.7101755, 0.8655749, 1.124513, 1.383369", \
          "0.09431305, 0.1053215, 0.1148641, 0.1310964, 0.1448385, 0.1572419, 0.1818346, 0.2062831, 0.2402125, 0.2740648, 0.3299513, 0.3857624, 0.4791394, 0.5724408, 0.7278503, 0.8832383, 1.142144, 1.401048", \
          "0.1125661, 0.1263964, 0.1383966, 0.158816, 0.176073, 0.1912159, 0.2173123, 0.2417964, 0.2757344, 0.3095856, 0.3654661, 0.4212871, 0.514673, 0.6079882, 0.7634087, 0.918807, 1.177801, 1.43656", \
          "0.1274548, 0.1437557, 0.1579345, 0.1820786, 0.2024916, 0.2203852, 0.2511265, 0.2773276, 0.3113281, 0.3451772, 0.4010644, 0.4568732, 0.550239, 0.643568, 0.7990209, 0.9543787, 1.213388, 1.472289", \
          "0.1511641, 0.1716975, 0.189643, 0.2203176, 0.2463064, 0.2690996, 0.3082193, 0.3415054, 0.3815136, 0.4165733, 0.472514, 0.5283119, 0.6216611, 0.7149597, 0.8703791, 1.025798, 1.284689, 1.543642", \
          "0.169798, 0.1938981, 0.2150511, 0.2513564, 0.2822194, 0.30933, 0.3558871, 0.3954894, 0.4430285, 0.4844444, 0.5439594, 0.5998391, 0.6931722, 0.7864549, 0.9418544, 1.097239, 1.35615, 1.615073", \
          "0.1983211, 0.2283021, 0.2547663, 0.3005334, 0.3396855, 0.3742345, 0.4337482, 0.4844678, 0.5453454, 0.5983251, 0.6741723, 0.7399004, 0.8361782, 0.9294905, 1.084838, 1.240162, 1.498978, 1.757872", \
          "0.2199109, 0.2546973, 0.2855524, 0.3391708, 0.3852927, 0.4261465, 0.4968217, 0.5572388, 0.629856, 0.6930851, 0.7835682, 0.8618694, 0.9748069, 1.072495, 1.227952, 1.383249, 1.642048, 1.900711", \
          "0.2514581, 0.2940766, 0.3320657, 0.3984929, 0.4560603, 0.5073787, 0.5967317, 0.6736186, 0.7665055, 0.8475944, 0.9638256, 1.064361, 1.209198, 1.333858, 1.512279, 1.669539, 1.928359, 2.186967", \
          "0.2738707, 0.3228646, 0.3666589, 0.443555, 0.5104885, 0.5703961, 0.6752318, 0.765942, 0.8760112, 0.9724631, 1.111102, 1.23123, 1.404307, 1.553206, 1.765926, 1.948763, 2.214667, 2.473448" \
        );
      }
      rise_transition (delay_template_15x18) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.02824419, 0.03695381, 0.04564685, 0.06301979, 0.08039053, 0.09774308, 0.1324275, 0.1670819, 0.2153831, 0.2636653, 0.3435069, 0.4232223, 0.5569628, 0.6904526, 0.9130797, 1.135336, 1.506487, 1.877312", \
          "0.02819743, 0.03694743, 0.04564933, 0.06302569, 0.08038807, 0.09774259, 0.1324166, 0.1670924, 0.2153892, 0.2636025, 0.3434925, 0.4233206, 0.5569011, 0.6904829, 0.9130421, 1.135469, 1.506553, 1.877101", \
          "0.02990421, 0.03770014, 0.04586688, 0.06304218, 0.08039118, 0.0977372, 0.1324293, 0.1671024, 0.2153408, 0.2636158, 0.3434643, 0.4232639, 0.5568161, 0.6903334, 0.9130313, 1.135312, 1.506156, 1.877361", \
          "0.03323297, 0.0402063, 0.04767643, 0.06361062, 0.08042344, 0.097747, 0.1324265, 0.1671012, 0.2153377, 0.2635982, 0.343415, 0.4232885, 0.5569698, 0.6904363, 0.9129836, 1.135338, 1.506225, 1.877225", \
          "0.03753977, 0.04376665, 0.05059953, 0.06544793, 0.08134721, 0.09794468, 0.1324361, 0.1671059, 0.2153598, 0.2636485, 0.3435105, 0.4233424, 0.5568168, 0.6904983, 0.9129757, 1.135497, 1.506498, 1.877272", \
          "0.04675938, 0.05281064, 0.05853075, 0.07145417, 0.08572505, 0.1009218, 0.1331593, 0.1671165, 0.2153745, 0.2636515, 0.3435117, 0.4232899, 0.5568306, 0.6905171, 0.9130993, 1.135647, 1.506154, 1.87715", \
          "0.05508801, 0.06212136, 0.0682283, 0.07955787, 0.09238568, 0.1062944, 0.1363804, 0.1684784, 0.2154096, 0.2636681, 0.343505, 0.4232452, 0.5568943, 0.6905058, 0.9130509, 1.135429, 1.506575, 1.877306", \
          "0.07035245, 0.07898705, 0.08639613, 0.09902511, 0.1099627, 0.1216749, 0.1478665, 0.1766934, 0.2197204, 0.2650457, 0.343525, 0.4232279, 0.5569502, 0.6903954, 0.9130766, 1.135493, 1.506245, 1.877414", \
          "0.08411865, 0.09430332, 0.1029386, 0.117511, 0.1298714, 0.1408265, 0.163814, 0.1896919, 0.2291512, 0.2715406, 0.3456521, 0.4232995, 0.5567607, 0.6905011, 0.9128099, 1.135331, 1.5064, 1.876992", \
          "0.1085979, 0.1216727, 0.1326876, 0.1509919, 0.1662662, 0.1796581, 0.202992, 0.2244273, 0.257889, 0.2948362, 0.3611804, 0.4323324, 0.5585205, 0.6905682, 0.913136, 1.13548, 1.506554, 1.877134", \
          "0.1301531, 0.1459196, 0.1591097, 0.1809901, 0.1990515, 0.2147331, 0.2417227, 0.2650079, 0.294689, 0.3271073, 0.3867046, 0.4519601, 0.5694656, 0.6946051, 0.9130407, 1.135572, 1.506343, 1.877173", \
          "0.167756, 0.1882454, 0.2053884, 0.2338244, 0.2571556, 0.2772482, 0.3112547, 0.3400741, 0.3750599, 0.4060219, 0.4553943, 0.510627, 0.6134666, 0.7253025, 0.9259767, 1.138219, 1.506675, 1.877035", \
          "0.2007293, 0.2251619, 0.2459731, 0.2802718, 0.3084193, 0.3326663, 0.3734029, 0.4075594, 0.4485065, 0.484359, 0.5367118, 0.5850398, 0.6754775, 0.7761919, 0.960659, 1.159307, 1.510461, 1.877385", \
          "0.2584054, 0.2898245, 0.3166072, 0.3610914, 0.3979086, 0.4294817, 0.4825957, 0.5270017, 0.5794303, 0.6246807, 0.6896129, 0.7463583, 0.8301798, 0.9134813, 1.070306, 1.244097, 1.560964, 1.899735", \
          "0.3095632, 0.3467418, 0.3784603, 0.4317043, 0.4760719, 0.5141972, 0.5785343, 0.6321585, 0.6953839, 0.7496409, 0.8267095, 0.8934853, 0.9907419, 1.076258, 1.213128, 1.36685, 1.652504, 1.965462" \
        );
      }
      cell_fall (delay_template_15x18) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.05341536, 0.06335246, 0.07310702, 0.09236222, 0.111462, 0.1304898, 0.1684379, 0.2063182, 0.2590137, 0.3116932, 0.398778, 0.4858432, 0.631582, 0.7773226, 1.020216, 1.26309, 1.667851, 2.072671", \
          "0.06150269, 0.07152637, 0.08137763, 0.1007978, 0.1200152, 0.1391268, 0.1771947, 0.2151402, 0.2679126, 0.3206327, 0.4077494, 0.4948318, 0.6406335, 0.7863769, 1.029301, 1.272178, 1.676976, 2.081746", \
          "0.06940146, 0.0794105, 0.08928006, 0.1087624, 0.128048, 0.1472144, 0.185361, 0.2233621, 0.2761886, 0.3289452, 0.416121, 0.5032355, 0.6490509, 0.7948269, 1.037737, 1.280635, 1.685464, 2.090224", \
          "0.07712615, 0.08709561, 0.09695248, 0.1164533, 0.1357665, 0.154972, 0.1931754, 0.2312298, 0.2840981, 0.3368899, 0.4240942, 0.5112339, 0.6570502, 0.8028426, 1.04581, 1.288691, 1.693533, 2.098331", \
          "0.08474107, 0.09470532, 0.1045451, 0.124042, 0.1433721, 0.162594, 0.2008391, 0.2389265, 0.2918489, 0.3446453, 0.4318972, 0.5190648, 0.6649256, 0.8107185, 1.053675, 1.296615, 1.701443, 2.106242", \
          "0.09794826, 0.109327, 0.1195286, 0.1390106, 0.1583458, 0.1775881, 0.2158871, 0.2540294, 0.306996, 0.3598715, 0.4471597, 0.534351, 0.6802502, 0.8261122, 1.069091, 1.312044, 1.716901, 2.121729", \
          "0.1093936, 0.1220115, 0.1334469, 0.1539521, 0.1732935, 0.192547, 0.2308822, 0.2690552, 0.3220789, 0.3749768, 0.4623225, 0.54956, 0.6955183, 0.8413832, 1.084378, 1.327363, 1.732224, 2.137073", \
          "0.1289804, 0.1441411, 0.1576075, 0.1814966, 0.2029061, 0.2225817, 0.2609707, 0.2992047, 0.3522919, 0.4052521, 0.4926895, 0.5799806, 0.7260167, 0.8719085, 1.114984, 1.357983, 1.762892, 2.16777", \
          "0.1452997, 0.1629797, 0.1784833, 0.2055476, 0.2293937, 0.2512438, 0.2910626, 0.3293474, 0.3824966, 0.4355116, 0.5230172, 0.6103838, 0.7564732, 0.9024082, 1.14555, 1.388567, 1.793561, 2.198437", \
          "0.1715997, 0.1940661, 0.21351, 0.2468144, 0.2755094, 0.3013217, 0.3475405, 0.389225, 0.4430206, 0.496126, 0.5837702, 0.6711988, 0.8174394, 0.9634847, 1.206757, 1.449854, 1.854901, 2.259815", \
          "0.1924623, 0.2192789, 0.2423691, 0.2815949, 0.3149808, 0.3446574, 0.397038, 0.4435536, 0.5023916, 0.5567157, 0.6444753, 0.7320386, 0.8783433, 1.024524, 1.267864, 1.511055, 1.916176, 2.321194", \
          "0.2252324, 0.2594844, 0.2889403, 0.3387584, 0.3807885, 0.4177765, 0.4820001, 0.537884, 0.6071863, 0.670056, 0.7650662, 0.853499, 1.000121, 1.1464, 1.389926, 1.633212, 2.038461, 2.443606", \
          "0.2517465, 0.2920427, 0.3267936, 0.3856709, 0.4353355, 0.4789316, 0.5541404, 0.6189403, 0.6983673, 0.7694916, 0.8755496, 0.9722099, 1.121721, 1.268241, 1.511943, 1.755354, 2.160755, 2.565854", \
          "0.2964454, 0.3460315, 0.3890938, 0.462578, 0.5249307, 0.579774, 0.6743112, 0.7553288, 0.8535725, 0.9404078, 1.067745, 1.181656, 1.3536, 1.510454, 1.755912, 1.99961, 2.405339, 2.810651", \
          "0.3352274, 0.392066, 0.4416332, 0.5266986, 0.5992975, 0.6634328, 0.7743131, 0.8694818, 0.9846351, 1.085944, 1.233277, 1.363714, 1.558027, 1.732932, 1.997633, 2.243575, 2.649828, 3.055407" \
        );
      }
      fall_transition (delay_template_15x18) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.03273914, 0.04526473, 0.05777876, 0.08278291, 0.1077798, 0.1327658, 0.1827501, 0.2327159, 0.3023204, 0.3719274, 0.4870362, 0.6021561, 0.7948596, 0.987609, 1.308809, 1.630003, 2.165378, 2.700689", \
          "0.03274185, 0.04526562, 0.05777746, 0.08277862, 0.1077806, 0.1327758, 0.1827504, 0.2327087, 0.3023094, 0.3719022, 0.4870362, 0.6020928, 0.794872, 0.9876062, 1.308764, 1.629992, 2.16533, 2.70069", \
          "0.03276968, 0.04526715, 0.05777915, 0.0827828, 0.1077814, 0.1327706, 0.1827474, 0.2327133, 0.3023221, 0.3719052, 0.4870437, 0.6021496, 0.7948806, 0.9875901, 1.308823, 1.629995, 2.165249, 2.700694", \
          "0.0333705, 0.04537673, 0.05779737, 0.08278221, 0.1077741, 0.1327714, 0.182751, 0.232707, 0.3023148, 0.3719263, 0.4870435, 0.6021351, 0.7948223, 0.9875883, 1.308726, 1.629904, 2.165308, 2.700714", \
          "0.03514393, 0.04653414, 0.05829558, 0.08280744, 0.1077824, 0.1327706, 0.1827498, 0.2327287, 0.3023374, 0.3719248, 0.4870107, 0.6021418, 0.794885, 0.9875587, 1.308833, 1.630032, 2.165249, 2.700615", \
          "0.04022448, 0.05058838, 0.06154001, 0.08447493, 0.108287, 0.132805, 0.1827526, 0.232722, 0.3023213, 0.3719269, 0.4870015, 0.6021471, 0.7948184, 0.9876143, 1.308798, 1.62998, 2.165228, 2.700522", \
          "0.04573853, 0.05625384, 0.06634556, 0.08796303, 0.1107336, 0.1342573, 0.1828026, 0.2327262, 0.3023376, 0.3718981, 0.4870048, 0.6021161, 0.7948885, 0.9875923, 1.308817, 1.630036, 2.165273, 2.700632", \
          "0.05652447, 0.06790218, 0.0785418, 0.09839451, 0.1190769, 0.1408591, 0.1865674, 0.2341264, 0.3023359, 0.3719297, 0.4870067, 0.602095, 0.7948624, 0.9875611, 1.308824, 1.630003, 2.165304, 2.70072", \
          "0.06731392, 0.07941118, 0.09060589, 0.1113382, 0.1307792, 0.1508569, 0.193785, 0.2391174, 0.3048108, 0.3724701, 0.4870297, 0.6021381, 0.7948724, 0.9875592, 1.308797, 1.630028, 2.165368, 2.700659", \
          "0.08839314, 0.1020367, 0.114347, 0.1366875, 0.1573395, 0.1770389, 0.2153445, 0.2563604, 0.317173, 0.3807618, 0.4900076, 0.6024697, 0.7948924, 0.9875939, 1.308813, 1.630019, 2.165341, 2.700643", \
          "0.108569, 0.1237561, 0.1372396, 0.1612733, 0.1830912, 0.2036351, 0.2427712, 0.2803993, 0.3364049, 0.3961005, 0.5000559, 0.6083037, 0.795628, 0.987616, 1.308814, 1.630036, 2.165403, 2.700756", \
          "0.1461584, 0.1641747, 0.1800214, 0.2077484, 0.2322118, 0.2547632, 0.2965395, 0.3357238, 0.3883915, 0.4407755, 0.5347197, 0.6346004, 0.8107291, 0.9938894, 1.309027, 1.629945, 2.165239, 2.700698", \
          "0.1803918, 0.2010539, 0.2191532, 0.2506348, 0.278047, 0.3027911, 0.3479148, 0.3894913, 0.4440228, 0.4966917, 0.5827597, 0.6746079, 0.8398761, 1.014298, 1.317691, 1.631196, 2.165374, 2.700708", \
          "0.2404674, 0.2658904, 0.2885436, 0.3274515, 0.36073, 0.3905936, 0.4431513, 0.4902413, 0.5503157, 0.6065704, 0.6953288, 0.7809299, 0.9267158, 1.084544, 1.364999, 1.66031, 2.172667, 2.700919", \
          "0.2918712, 0.3220529, 0.3488478, 0.3947818, 0.4342168, 0.4690145, 0.529701, 0.5828417, 0.6492915, 0.7102708, 0.8043649, 0.8936835, 1.037348, 1.180879, 1.440245, 1.718125, 2.207029, 2.716167" \
        );
      }
    }
  }
  pin (A) {
    direction : input;
    capacitance : 0.003557056;
    rise_capacitance : 0.003557056;
    fall_capacitance : 0.003557032;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0021914, 0.0023028, 0.0024527, 0.0025486, 0.0026284, 0.0026863, 0.0027394, 0.002789, 0.0028353, 0.002881");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0020359, 0.0021617, 0.0023357, 0.0024452, 0.0025359, 0.0026044, 0.0026735, 0.0027482, 0.0028305, 0.0029259");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.002236, 0.0023744, 0.0027218, 0.003323, 0.0044892, 0.0055636, 0.0056024, 0.0055314, 0.0054606, 0.005388");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0024715, 0.0026645, 0.0031454, 0.0039413, 0.0052277, 0.0056891, 0.0056089, 0.0054932, 0.0053607, 0.0052045");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0089524, 0.0084661, 0.0075701, 0.0064282, 0.004479, 0.0027223, 0.0025313, 0.0025136, 0.0025038, 0.0024982");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0089882, 0.0083841, 0.0072278, 0.0057604, 0.0036037, 0.0027394, 0.0026861, 0.0026732, 0.002666, 0.0026619");
      }
    }
  }
  pin (B) {
    direction : input;
    capacitance : 0.003496675;
    rise_capacitance : 0.003496675;
    fall_capacitance : 0.003427036;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0023379, 0.0023877, 0.0024622, 0.0025206, 0.0025899, 0.0026687, 0.0027795, 0.0029252, 0.0030415, 0.0030893");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0022985, 0.0023473, 0.0024196, 0.0024757, 0.0025303, 0.002576, 0.002624, 0.0026756, 0.0027307, 0.0027936");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0024624, 0.0026248, 0.0030653, 0.0035795, 0.0043025, 0.0052074, 0.0053466, 0.0051133, 0.004922, 0.0048436");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.002451, 0.0025405, 0.0028222, 0.0032913, 0.0041753, 0.0049947, 0.0050826, 0.0050424, 0.0049776, 0.0048936");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0079448, 0.0075767, 0.0067298, 0.0058126, 0.0045549, 0.0030002, 0.0025138, 0.0024994, 0.002495, 0.0024925");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0077124, 0.0074559, 0.006853, 0.0060095, 0.0045477, 0.0032052, 0.0029547, 0.0028883, 0.0028509, 0.0028243");
      }
    }
  }
}

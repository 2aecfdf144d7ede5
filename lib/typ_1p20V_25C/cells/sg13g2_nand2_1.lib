/* written by unwound-rc characterise: sg13g2_nand2_1 at typ_1p20V_25C */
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
        index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.0221393, 0.0263856, 0.03051714, 0.03457313, 0.03857877, 0.04649849, 0.05434357, 0.06993186, 0.08544303, 0.1070078, 0.1285287, 0.1641007, 0.1996462, 0.2591326, 0.3186211, 0.4177432, 0.5168583, 0.6820248, 0.8471501", \
          "0.02618159, 0.03036876, 0.03448763, 0.03854936, 0.04256762, 0.05051869, 0.05839469, 0.07402617, 0.0895765, 0.1111591, 0.1327086, 0.1682951, 0.2038535, 0.263356, 0.3228592, 0.4219677, 0.521085, 0.6862557, 0.8514083", \
          "0.03008252, 0.03446443, 0.03855299, 0.04260426, 0.04662152, 0.05458395, 0.06247348, 0.07813406, 0.09370487, 0.1153188, 0.1368791, 0.1724867, 0.2080628, 0.2675853, 0.3270823, 0.4262262, 0.525349, 0.6905115, 0.8556901", \
          "0.0360195, 0.04184192, 0.04672389, 0.05086697, 0.05486649, 0.06281787, 0.07071664, 0.08640664, 0.1020044, 0.1236467, 0.1452373, 0.1808715, 0.2164712, 0.2759994, 0.3355343, 0.4346909, 0.5337818, 0.6990225, 0.8642121", \
          "0.04079871, 0.04772021, 0.05352505, 0.05859461, 0.0631384, 0.07114962, 0.07903911, 0.09473435, 0.1103465, 0.1320106, 0.1536052, 0.1892769, 0.2248853, 0.2844396, 0.3439826, 0.4431188, 0.5422536, 0.7074771, 0.8727029", \
          "0.04482919, 0.05273762, 0.05937643, 0.06517438, 0.07036857, 0.07947696, 0.08741889, 0.103104, 0.1187187, 0.1403983, 0.1620044, 0.1976912, 0.2333043, 0.2928918, 0.352432, 0.4516053, 0.550729, 0.7159628, 0.8811909", \
          "0.05138317, 0.06100678, 0.06911162, 0.07619811, 0.08254819, 0.09367432, 0.1033274, 0.1198086, 0.1354258, 0.1571069, 0.1787255, 0.2144246, 0.2500617, 0.3096597, 0.3692056, 0.4683993, 0.5675632, 0.7328056, 0.8979559", \
          "0.05668241, 0.06777738, 0.0771607, 0.08538326, 0.09275626, 0.1056843, 0.1168946, 0.1359814, 0.1521851, 0.1738643, 0.1955035, 0.231195, 0.2668471, 0.3264642, 0.3860083, 0.4852232, 0.5843915, 0.7496139, 0.9148858", \
          "0.06505644, 0.0786136, 0.09016582, 0.1003425, 0.1094967, 0.1255839, 0.1395538, 0.1633225, 0.183434, 0.2075483, 0.2292651, 0.2649799, 0.3006138, 0.3602553, 0.4198141, 0.5190215, 0.6182126, 0.7834814, 0.9487333", \
          "0.07155844, 0.08715922, 0.1005205, 0.112337, 0.1230026, 0.1418174, 0.1581862, 0.1860826, 0.2096873, 0.2379433, 0.2625596, 0.2988045, 0.3344811, 0.3940979, 0.4536904, 0.5529207, 0.6521055, 0.8173067, 0.9825872", \
          "0.08134859, 0.1003113, 0.1166425, 0.1311627, 0.1443454, 0.1677056, 0.1881613, 0.2231862, 0.2528861, 0.2884641, 0.3194098, 0.3637643, 0.4023105, 0.4620628, 0.5216368, 0.6208745, 0.7200561, 0.8853016, 1.050494", \
          "0.08851725, 0.1102448, 0.1290347, 0.1457734, 0.1610081, 0.188138, 0.2120113, 0.2530693, 0.28803, 0.329984, 0.366505, 0.41882, 0.4641962, 0.5299102, 0.5896588, 0.688905, 0.7880604, 0.95333, 1.118529", \
          "0.094019, 0.1181419, 0.1390511, 0.1577246, 0.1747327, 0.2051145, 0.2319181, 0.278237, 0.3178424, 0.3654935, 0.4070389, 0.4665669, 0.5181865, 0.5928231, 0.6574459, 0.7569255, 0.8561287, 1.021348, 1.186485", \
          "0.0983722, 0.1246281, 0.1474009, 0.1677992, 0.1864003, 0.2196863, 0.249101, 0.3001103, 0.3438525, 0.396673, 0.4428027, 0.5089855, 0.5663816, 0.6493307, 0.7210474, 0.8248716, 0.9241667, 1.089362, 1.254525", \
          "0.1046507, 0.1346129, 0.1606696, 0.1840479, 0.2054167, 0.2437401, 0.277759, 0.3369088, 0.3879361, 0.4498264, 0.5041279, 0.5822584, 0.6501325, 0.7482635, 0.8330259, 0.9547883, 1.060088, 1.225555, 1.390752", \
          "0.10871, 0.1418357, 0.1707387, 0.1966881, 0.2204743, 0.2631545, 0.3010856, 0.3672923, 0.4245956, 0.4943585, 0.5557659, 0.6444608, 0.7217058, 0.83353, 0.93016, 1.068804, 1.188513, 1.361601, 1.526892", \
          "0.1112139, 0.1471711, 0.178564, 0.2068091, 0.2327213, 0.2792591, 0.3207271, 0.3932199, 0.4560805, 0.5328579, 0.600622, 0.6987745, 0.7844815, 0.908812, 1.016354, 1.170705, 1.303831, 1.494953, 1.663006", \
          "0.1130578, 0.1538354, 0.1895795, 0.2218064, 0.2514136, 0.3047351, 0.3522887, 0.4356864, 0.5082812, 0.5972458, 0.6760783, 0.7907541, 0.891364, 1.037982, 1.165201, 1.348013, 1.505717, 1.73178, 1.92678" \
        );
      }
      rise_transition (delay_template_18x19) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.01408315, 0.01967675, 0.02527066, 0.03086405, 0.0364601, 0.04764703, 0.0588524, 0.08122298, 0.1036273, 0.1348001, 0.165991, 0.2175858, 0.2691699, 0.3554622, 0.4417996, 0.5860574, 0.7299989, 0.9695938, 1.209989", \
          "0.01524422, 0.02003874, 0.02526899, 0.03086807, 0.03646482, 0.04765565, 0.05885109, 0.08122762, 0.1036173, 0.1348109, 0.1659751, 0.2175959, 0.2691459, 0.3554422, 0.442004, 0.5859453, 0.7298746, 0.9698454, 1.209853", \
          "0.01735294, 0.02152203, 0.02623473, 0.03127973, 0.03654795, 0.047647, 0.05885249, 0.08123481, 0.1036239, 0.1348161, 0.1660045, 0.2175955, 0.2691288, 0.3555576, 0.4417893, 0.5857912, 0.7300227, 0.9700755, 1.209649", \
          "0.02272174, 0.02596696, 0.02981281, 0.03411531, 0.03873408, 0.04863648, 0.05911365, 0.08123539, 0.1036221, 0.1347925, 0.1660048, 0.21759, 0.2691613, 0.3554854, 0.4419563, 0.5859154, 0.7300791, 0.9694412, 1.209479", \
          "0.02720247, 0.03133171, 0.03464753, 0.03832111, 0.04238143, 0.05130596, 0.06096955, 0.08167974, 0.1036146, 0.1348173, 0.1660059, 0.2175997, 0.2691807, 0.3554581, 0.4418972, 0.5860084, 0.7300782, 0.9697841, 1.209846", \
          "0.03132622, 0.03595853, 0.03997397, 0.04334848, 0.04692424, 0.05497714, 0.06389782, 0.0833693, 0.1042533, 0.1348104, 0.1660039, 0.2175959, 0.2691968, 0.3556098, 0.4420178, 0.586108, 0.729975, 0.9700785, 1.209604", \
          "0.03870215, 0.04431442, 0.04908908, 0.0533416, 0.05721764, 0.06416016, 0.07179916, 0.08905862, 0.1081032, 0.136474, 0.1663074, 0.2175832, 0.269124, 0.3555964, 0.441926, 0.5859726, 0.7301143, 0.9696808, 1.209925", \
          "0.04528105, 0.05182194, 0.05733283, 0.06220052, 0.06660779, 0.07450707, 0.08145362, 0.0968634, 0.1142825, 0.1406859, 0.1688543, 0.217944, 0.2691278, 0.3556192, 0.4419546, 0.5861077, 0.7299258, 0.9700756, 1.209517", \
          "0.05694164, 0.06513828, 0.07203094, 0.07805085, 0.08348266, 0.09305857, 0.1014922, 0.1161692, 0.1309391, 0.1539954, 0.1791482, 0.2241401, 0.2718354, 0.3556121, 0.4419331, 0.5860305, 0.7299407, 0.9701029, 1.209882", \
          "0.06723993, 0.07686904, 0.08498401, 0.09210235, 0.09847214, 0.1096257, 0.1194013, 0.1362967, 0.1509452, 0.1713438, 0.1940219, 0.2352193, 0.2796915, 0.358884, 0.4423479, 0.5859867, 0.7300405, 0.9699831, 1.209449", \
          "0.08559126, 0.09754669, 0.1077386, 0.1167191, 0.1247399, 0.1388499, 0.1511503, 0.172003, 0.1899092, 0.2117663, 0.2314983, 0.2665627, 0.3055939, 0.3768208, 0.4532535, 0.5884327, 0.7296535, 0.9695036, 1.20972", \
          "0.1019749, 0.1159054, 0.1278128, 0.1383362, 0.1478165, 0.1645145, 0.1790293, 0.2036307, 0.2245103, 0.2498297, 0.2721182, 0.3053005, 0.3398162, 0.4041254, 0.4745466, 0.6011944, 0.7351985, 0.9695053, 1.209382", \
          "0.117126, 0.1327252, 0.1461293, 0.1580545, 0.1687939, 0.1877801, 0.2043723, 0.2324207, 0.2560894, 0.2846167, 0.3096463, 0.3462404, 0.3789657, 0.4376084, 0.502747, 0.6210699, 0.7483333, 0.973428, 1.210136", \
          "0.1313761, 0.148582, 0.1633296, 0.1764124, 0.1882816, 0.2093197, 0.2276938, 0.2590309, 0.2853318, 0.3170012, 0.3446835, 0.3846986, 0.4201702, 0.4753472, 0.5357521, 0.6473793, 0.7682345, 0.9850302, 1.21297", \
          "0.1580061, 0.1779018, 0.1950306, 0.2103413, 0.2241724, 0.248736, 0.2703056, 0.3071547, 0.3387078, 0.3761383, 0.4086642, 0.4556276, 0.4965923, 0.5569225, 0.6118135, 0.7111679, 0.8209919, 1.021307, 1.235908", \
          "0.1828668, 0.2052163, 0.2243428, 0.2414816, 0.2571654, 0.2847964, 0.3091972, 0.3511926, 0.387011, 0.4296292, 0.4667945, 0.5201547, 0.5665308, 0.6341045, 0.6938127, 0.7862072, 0.8867568, 1.072261, 1.274007", \
          "0.2067083, 0.2309909, 0.2521341, 0.2709409, 0.2880628, 0.3185726, 0.3454134, 0.3918813, 0.4315449, 0.4791485, 0.5207394, 0.5800589, 0.6313091, 0.706192, 0.7715558, 0.8673302, 0.9608015, 1.133624, 1.32376", \
          "0.2519582, 0.2795675, 0.3037561, 0.3257051, 0.345411, 0.3810605, 0.4122151, 0.4665567, 0.512902, 0.5692737, 0.6185574, 0.6890187, 0.7499632, 0.8380537, 0.9144454, 1.025387, 1.123026, 1.277415, 1.447861" \
        );
      }
      cell_fall (delay_template_18x19) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.02912959, 0.03535731, 0.04141656, 0.04737104, 0.05325624, 0.06490662, 0.07646317, 0.0994308, 0.1223057, 0.1540975, 0.1858448, 0.2382985, 0.2907281, 0.3784753, 0.4662171, 0.612437, 0.7585955, 1.002268, 1.245855", \
          "0.03256327, 0.03874722, 0.04481139, 0.05078828, 0.0567011, 0.06840672, 0.08000875, 0.1030442, 0.1259665, 0.1577997, 0.1895753, 0.2420568, 0.2945017, 0.3822942, 0.4700362, 0.6162419, 0.7624574, 1.006108, 1.249734", \
          "0.03622871, 0.04233896, 0.04837516, 0.0543467, 0.06026532, 0.07199432, 0.08362211, 0.1067043, 0.129663, 0.161531, 0.1933248, 0.245848, 0.298307, 0.3861197, 0.4738782, 0.6201086, 0.766288, 1.00998, 1.253634", \
          "0.04321498, 0.04987887, 0.05582134, 0.06174378, 0.06763888, 0.07935645, 0.09099912, 0.1141255, 0.1371258, 0.1690439, 0.2008761, 0.253441, 0.3059362, 0.393772, 0.4815483, 0.6278075, 0.774009, 1.017726, 1.261378", \
          "0.04878516, 0.05666854, 0.06346821, 0.06938533, 0.07523708, 0.0869039, 0.09852754, 0.1216534, 0.1446715, 0.1766136, 0.2084768, 0.2610635, 0.3135904, 0.4014415, 0.4892526, 0.6355011, 0.7817573, 1.025452, 1.269109", \
          "0.05361723, 0.06247819, 0.07009705, 0.07689093, 0.08298584, 0.0945864, 0.1061718, 0.1292684, 0.1522826, 0.1842354, 0.216104, 0.268727, 0.3212637, 0.4091639, 0.4969834, 0.6432599, 0.7895045, 1.033192, 1.276895", \
          "0.06174441, 0.07232624, 0.08140914, 0.08948328, 0.09682411, 0.1099507, 0.1215949, 0.1445824, 0.1675474, 0.1994844, 0.2313537, 0.283985, 0.336548, 0.4244462, 0.5122971, 0.6586035, 0.8048728, 1.048563, 1.292213", \
          "0.06858013, 0.08065407, 0.09102627, 0.1002419, 0.1086116, 0.1235309, 0.1367378, 0.1601071, 0.1829954, 0.2148765, 0.2467171, 0.2993289, 0.3518867, 0.4398273, 0.5276615, 0.6739933, 0.8202818, 1.064015, 1.307717", \
          "0.07996922, 0.09453337, 0.1071104, 0.1183095, 0.1284813, 0.1465942, 0.1625698, 0.1903317, 0.2143843, 0.2460986, 0.2778423, 0.3303616, 0.3828786, 0.4707687, 0.5586132, 0.7049223, 0.8512226, 1.094953, 1.338706", \
          "0.08943999, 0.1060596, 0.1204711, 0.1333336, 0.1450458, 0.1659232, 0.1843388, 0.2162699, 0.2438664, 0.277646, 0.3092577, 0.3616348, 0.4140637, 0.5018787, 0.5896883, 0.7359599, 0.8822523, 1.125979, 1.36969", \
          "0.1051443, 0.1251051, 0.1424952, 0.1580985, 0.1723543, 0.1978737, 0.2204537, 0.259628, 0.293407, 0.3345823, 0.371083, 0.4248795, 0.4770606, 0.5646126, 0.6522403, 0.7984155, 0.9445751, 1.188253, 1.431917", \
          "0.1182169, 0.1409183, 0.1607449, 0.1785614, 0.194903, 0.2242314, 0.2502951, 0.2956201, 0.3347647, 0.3824264, 0.42457, 0.4860687, 0.5405944, 0.6278185, 0.7152386, 0.8611471, 1.007211, 1.25074, 1.494249", \
          "0.1296162, 0.1546699, 0.176585, 0.1963264, 0.2144481, 0.2470466, 0.2760774, 0.3267881, 0.3706692, 0.4241397, 0.4713873, 0.540214, 0.6009969, 0.6913228, 0.7785081, 0.9241464, 1.070009, 1.313348, 1.556711", \
          "0.1398451, 0.1670001, 0.1907864, 0.2122261, 0.2319162, 0.2674327, 0.2991227, 0.354558, 0.4026897, 0.4614615, 0.513373, 0.588968, 0.6555884, 0.7539041, 0.8420506, 0.987385, 1.133026, 1.376105, 1.619427", \
          "0.1578959, 0.1887011, 0.2157288, 0.2401386, 0.2625718, 0.3031014, 0.3393472, 0.4030595, 0.4585606, 0.5265949, 0.5868717, 0.6746631, 0.75198, 0.8656499, 0.9657678, 1.114459, 1.259637, 1.502209, 1.745208", \
          "0.1737035, 0.2076573, 0.2374866, 0.2644435, 0.2892506, 0.3340924, 0.3742905, 0.4450304, 0.5068864, 0.5829123, 0.6504749, 0.7490613, 0.8359702, 0.9635814, 1.075683, 1.239916, 1.386867, 1.628807, 1.871384", \
          "0.1879675, 0.2246941, 0.2570122, 0.2862345, 0.3131653, 0.3618552, 0.4054888, 0.4825185, 0.549932, 0.6330464, 0.7070681, 0.8153589, 0.9109151, 1.051343, 1.174585, 1.354669, 1.513305, 1.755952, 1.997992", \
          "0.2132708, 0.2548126, 0.2914182, 0.3245538, 0.3551407, 0.4105007, 0.4602345, 0.5480865, 0.6252277, 0.7206036, 0.8058495, 0.9309905, 1.041763, 1.205006, 1.348341, 1.557432, 1.740907, 2.009479, 2.252385" \
        );
      }
      fall_transition (delay_template_18x19) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0052, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.01946652, 0.02706823, 0.03466022, 0.04224611, 0.04982803, 0.0649893, 0.08014947, 0.1104571, 0.1407595, 0.1829833, 0.2252003, 0.2949985, 0.3648063, 0.4817218, 0.5985943, 0.7934506, 0.9882531, 1.312992, 1.637519", \
          "0.01944334, 0.02706434, 0.03466018, 0.04224538, 0.04982936, 0.06498807, 0.0801493, 0.1104623, 0.1407716, 0.1829778, 0.2251915, 0.2950038, 0.3648185, 0.4817258, 0.5985741, 0.7933809, 0.9882162, 1.312949, 1.637564", \
          "0.02067795, 0.02737389, 0.03464668, 0.04224125, 0.04982946, 0.06499243, 0.08015064, 0.1104622, 0.1407748, 0.1829794, 0.225196, 0.2950061, 0.3648203, 0.4817429, 0.5985997, 0.7934303, 0.9882487, 1.312988, 1.637724", \
          "0.02462325, 0.03025195, 0.03653417, 0.0432398, 0.05024342, 0.06498477, 0.08015065, 0.1104632, 0.1407704, 0.1829787, 0.2251962, 0.2950062, 0.3648203, 0.481685, 0.5985553, 0.7933933, 0.9882243, 1.31299, 1.63771", \
          "0.02936585, 0.03438416, 0.03990318, 0.04595141, 0.05237278, 0.0659953, 0.08035241, 0.1104621, 0.1407732, 0.1829858, 0.2251849, 0.2950025, 0.364804, 0.4817021, 0.5986217, 0.7934063, 0.98818, 1.312947, 1.637581", \
          "0.03322526, 0.03924168, 0.04413849, 0.04959447, 0.05548759, 0.06820314, 0.08178235, 0.11057, 0.1407746, 0.182978, 0.2251932, 0.2950047, 0.3648216, 0.481743, 0.5986532, 0.793373, 0.9882477, 1.312972, 1.637724", \
          "0.04031863, 0.04718573, 0.05321499, 0.05853416, 0.0635576, 0.07466922, 0.08686257, 0.1133376, 0.1416313, 0.1829871, 0.2251922, 0.2949975, 0.3648164, 0.4817209, 0.598596, 0.7934094, 0.9881876, 1.312903, 1.637583", \
          "0.04674509, 0.05449166, 0.06119505, 0.06723183, 0.07283177, 0.08296712, 0.0939669, 0.118342, 0.14491, 0.184217, 0.2252482, 0.2950148, 0.3648022, 0.481734, 0.598599, 0.7933842, 0.9882717, 1.312973, 1.637709", \
          "0.0581601, 0.06757184, 0.07561622, 0.08276269, 0.08929777, 0.1010855, 0.1117297, 0.1327151, 0.1561935, 0.1918092, 0.2297541, 0.2958675, 0.3648073, 0.4817036, 0.5986074, 0.7934078, 0.9882479, 1.312904, 1.6377", \
          "0.06824851, 0.07913732, 0.08840948, 0.09664637, 0.1040527, 0.1173931, 0.1293235, 0.1504809, 0.1715209, 0.2039746, 0.239094, 0.3013165, 0.3669326, 0.4817109, 0.5986227, 0.7934153, 0.9882419, 1.312918, 1.637674", \
          "0.08618316, 0.09948014, 0.1109283, 0.1210388, 0.1301407, 0.1464295, 0.1607729, 0.185764, 0.2079149, 0.2363424, 0.2667074, 0.3218755, 0.3815416, 0.487993, 0.5998725, 0.7934331, 0.9881831, 1.31293, 1.637582", \
          "0.1021798, 0.1175123, 0.1307139, 0.1424066, 0.1530436, 0.171894, 0.1885566, 0.2173179, 0.2421959, 0.2732586, 0.301533, 0.3512677, 0.4056128, 0.5044796, 0.6096833, 0.7950636, 0.9882735, 1.31303, 1.637599", \
          "0.1170457, 0.1341321, 0.1487872, 0.1619588, 0.1738758, 0.1950316, 0.2137007, 0.2458374, 0.2737353, 0.30783, 0.3385083, 0.3856137, 0.4356823, 0.5276463, 0.6270975, 0.8039989, 0.9903797, 1.313024, 1.637638", \
          "0.131043, 0.1496909, 0.1657723, 0.1801057, 0.1931565, 0.2164637, 0.2369162, 0.2722315, 0.3027349, 0.339982, 0.3732374, 0.4228149, 0.469582, 0.5557843, 0.6497119, 0.8187186, 0.9985056, 1.313312, 1.637605", \
          "0.157252, 0.1786745, 0.1971441, 0.2136465, 0.2286989, 0.2554772, 0.2792946, 0.3204688, 0.3560782, 0.3990631, 0.4371525, 0.4930287, 0.543563, 0.6222388, 0.7068841, 0.8620046, 1.029526, 1.326787, 1.639837", \
          "0.1818327, 0.2056306, 0.2261751, 0.2445517, 0.2613518, 0.2912751, 0.3180566, 0.364302, 0.4039768, 0.4525663, 0.4952579, 0.5573025, 0.6129739, 0.6964453, 0.7746289, 0.9177537, 1.074167, 1.355465, 1.655061", \
          "0.2053346, 0.2311401, 0.2535121, 0.273689, 0.2919283, 0.3247808, 0.3539849, 0.4048049, 0.4484333, 0.5017776, 0.5489476, 0.6173054, 0.6776966, 0.767524, 0.8490325, 0.9824697, 1.129011, 1.395579, 1.68308", \
          "0.24988, 0.2792968, 0.3051075, 0.3279896, 0.3489942, 0.3867814, 0.4203546, 0.4790412, 0.5298424, 0.5915958, 0.6463665, 0.7261911, 0.7962011, 0.8990902, 0.9908412, 1.128019, 1.259543, 1.500888, 1.764927" \
        );
      }
    }
    timing () {
      related_pin : "B";
      timing_sense : negative_unate;
      timing_type : combinational;
      cell_rise (delay_template_16x18) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.02610553, 0.03032798, 0.03443986, 0.04248824, 0.05041414, 0.05827507, 0.07389344, 0.08944012, 0.1110318, 0.1325868, 0.1681895, 0.2037623, 0.2632883, 0.3227942, 0.4219363, 0.5210689, 0.6862687, 0.8514683", \
          "0.0301306, 0.03435689, 0.03848148, 0.04655716, 0.0545054, 0.06238442, 0.07802882, 0.09359203, 0.1152016, 0.1367664, 0.1723807, 0.2079625, 0.2674954, 0.3269998, 0.4261595, 0.5252956, 0.6904816, 0.8556926", \
          "0.03426185, 0.03846507, 0.04258832, 0.05067346, 0.05863366, 0.06652389, 0.08218681, 0.0977639, 0.1193856, 0.1409608, 0.1765838, 0.2121734, 0.2717118, 0.3312288, 0.4303816, 0.5295132, 0.6947309, 0.859922", \
          "0.04183297, 0.04672217, 0.05091599, 0.05899844, 0.06696608, 0.07486584, 0.0905474, 0.1061415, 0.1277825, 0.1493707, 0.1850123, 0.2206085, 0.280166, 0.339684, 0.4388543, 0.5380001, 0.7031913, 0.868377", \
          "0.04797055, 0.05375854, 0.05879915, 0.06738687, 0.07536182, 0.08326498, 0.09895364, 0.1145551, 0.1362052, 0.1578014, 0.1934559, 0.2290641, 0.2886282, 0.3481511, 0.4473306, 0.5464728, 0.7116955, 0.8768739", \
          "0.05323778, 0.05983736, 0.06558735, 0.07542781, 0.08378075, 0.09169658, 0.1073898, 0.1229949, 0.144649, 0.1662517, 0.201914, 0.2375257, 0.2970977, 0.3566281, 0.4558135, 0.554966, 0.7201854, 0.8853954", \
          "0.06197036, 0.06999668, 0.07700196, 0.08899677, 0.09920465, 0.1082126, 0.1241844, 0.139798, 0.1614568, 0.1830618, 0.2187268, 0.2543472, 0.313928, 0.3734689, 0.4726587, 0.5718181, 0.737048, 0.9022266", \
          "0.06916656, 0.07843733, 0.0865499, 0.1004591, 0.1123009, 0.1227429, 0.1408045, 0.1566314, 0.1783028, 0.1999104, 0.2355766, 0.2711954, 0.3307813, 0.3903239, 0.4895189, 0.5886801, 0.7539132, 0.9191141", \
          "0.08076037, 0.09215245, 0.1021686, 0.1194201, 0.1341448, 0.1471367, 0.1695862, 0.188836, 0.2121344, 0.2337958, 0.2694717, 0.3050892, 0.3646658, 0.4242101, 0.5233962, 0.6225658, 0.7877999, 0.9529916", \
          "0.08997198, 0.1031331, 0.1147564, 0.1348619, 0.1520878, 0.1673121, 0.1936436, 0.2162103, 0.2434953, 0.2674394, 0.3034055, 0.3390331, 0.3986107, 0.4581415, 0.557324, 0.6564765, 0.8216899, 0.9869182", \
          "0.1042867, 0.1203599, 0.1346327, 0.1594915, 0.180935, 0.1999768, 0.2330323, 0.2614188, 0.2957338, 0.3257955, 0.3691593, 0.4070216, 0.4666999, 0.5262331, 0.6253955, 0.7245233, 0.8897188, 1.054928", \
          "0.1152677, 0.1337298, 0.1501786, 0.1789504, 0.2038958, 0.226139, 0.264914, 0.2983276, 0.3387879, 0.37425, 0.4253606, 0.4699106, 0.5347049, 0.5943612, 0.6935356, 0.7926576, 0.9578278, 1.122981", \
          "0.1315894, 0.1539335, 0.1739207, 0.2090583, 0.2397109, 0.2671888, 0.3154118, 0.3572536, 0.4081832, 0.4529588, 0.5175843, 0.5738943, 0.6556212, 0.726527, 0.8296724, 0.9288686, 1.094031, 1.259151", \
          "0.1434588, 0.1689728, 0.1918511, 0.2321878, 0.2674975, 0.2992588, 0.3552298, 0.4040396, 0.4637324, 0.5164266, 0.5927012, 0.6592763, 0.7559228, 0.8396922, 0.9603377, 1.064948, 1.230283, 1.395437", \
          "0.1597593, 0.1904212, 0.2179876, 0.2667571, 0.3096243, 0.3483238, 0.4168621, 0.4770013, 0.5510144, 0.6167618, 0.7125406, 0.7965667, 0.9189556, 1.025185, 1.178038, 1.310194, 1.500235, 1.667896", \
          "0.1702132, 0.2050759, 0.2364619, 0.2921039, 0.3411294, 0.3854711, 0.4642455, 0.5335978, 0.619289, 0.6957191, 0.8075754, 0.9061888, 1.050447, 1.176019, 1.357005, 1.513505, 1.738224, 1.932339" \
        );
      }
      rise_transition (delay_template_16x18) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.0182233, 0.02385803, 0.02948323, 0.04072234, 0.05195025, 0.06317477, 0.08561053, 0.1080384, 0.1392589, 0.1704673, 0.2220928, 0.2737328, 0.3601795, 0.4466256, 0.5904206, 0.7345119, 0.9742378, 1.214618", \
          "0.01854597, 0.02386873, 0.02949113, 0.04072317, 0.0519524, 0.06317535, 0.08561074, 0.1080256, 0.1392585, 0.1704759, 0.2221102, 0.2737418, 0.3601696, 0.446448, 0.5904131, 0.7347644, 0.9746322, 1.214806", \
          "0.01987939, 0.02475607, 0.02989636, 0.04074388, 0.05195644, 0.06317624, 0.08561112, 0.1080377, 0.1392625, 0.1704733, 0.2220916, 0.2736856, 0.3601001, 0.4466248, 0.5906801, 0.7348019, 0.9746856, 1.21433", \
          "0.02399623, 0.02809357, 0.03255923, 0.04222326, 0.05253622, 0.06329455, 0.08561596, 0.1080298, 0.1392645, 0.1704836, 0.2220947, 0.2737324, 0.3600943, 0.4465755, 0.5905419, 0.7347741, 0.9746425, 1.214315", \
          "0.02878608, 0.03265456, 0.03655107, 0.045225, 0.05470409, 0.06472892, 0.08587623, 0.1080479, 0.139265, 0.1704652, 0.2220822, 0.273743, 0.3601158, 0.4465365, 0.5905405, 0.7344245, 0.9746985, 1.214549", \
          "0.03301597, 0.03751951, 0.04133675, 0.0491717, 0.05789684, 0.06725008, 0.08726953, 0.1084625, 0.139268, 0.1704752, 0.2221046, 0.2737164, 0.3601691, 0.4464189, 0.5905459, 0.7347878, 0.974299, 1.21465", \
          "0.04067133, 0.0460452, 0.05070549, 0.05867269, 0.06617712, 0.07438605, 0.09238122, 0.1118494, 0.1406279, 0.1707149, 0.2221061, 0.2737033, 0.3601654, 0.4465571, 0.5905445, 0.7347921, 0.9742247, 1.214521", \
          "0.04757256, 0.05378264, 0.05911278, 0.06820641, 0.07601738, 0.08334181, 0.09962053, 0.1175819, 0.1444904, 0.1729819, 0.2224335, 0.2737083, 0.3601625, 0.4465852, 0.5905304, 0.7347771, 0.9742815, 1.214215", \
          "0.05982096, 0.06757621, 0.07418251, 0.08531296, 0.09474967, 0.1031209, 0.117925, 0.1333708, 0.1570629, 0.1827146, 0.2280701, 0.2760255, 0.3602099, 0.4466374, 0.5906411, 0.7347658, 0.9746086, 1.214634", \
          "0.07059196, 0.07973046, 0.08750586, 0.1005659, 0.1115154, 0.1211701, 0.1379322, 0.1526043, 0.1737488, 0.1969894, 0.2387838, 0.2836239, 0.3632531, 0.4468431, 0.5907126, 0.7348137, 0.9746673, 1.214523", \
          "0.08936945, 0.1009445, 0.1108273, 0.1273576, 0.1411578, 0.1531917, 0.1738837, 0.1916479, 0.213437, 0.2334449, 0.2693046, 0.3087686, 0.3804692, 0.457469, 0.5926192, 0.7344101, 0.9745347, 1.21486", \
          "0.1058156, 0.1194886, 0.1311492, 0.1507555, 0.1672006, 0.1814522, 0.2057744, 0.22645, 0.2515908, 0.2738552, 0.3072, 0.3424013, 0.4073653, 0.4782319, 0.6050749, 0.7397457, 0.974715, 1.214738", \
          "0.1346392, 0.1517351, 0.1665, 0.1913596, 0.212171, 0.2303728, 0.2613533, 0.2875159, 0.3190198, 0.3465688, 0.3864704, 0.4219236, 0.4776553, 0.5385304, 0.6504996, 0.7718181, 0.9887517, 1.217109", \
          "0.1601468, 0.1802705, 0.1975535, 0.2267666, 0.2513797, 0.2730625, 0.309877, 0.3410037, 0.3783224, 0.4108474, 0.4575069, 0.4984584, 0.5586939, 0.6139334, 0.7140901, 0.8246327, 1.025297, 1.239923", \
          "0.2058139, 0.2307297, 0.2522882, 0.2889917, 0.3198487, 0.3472242, 0.3939615, 0.4337299, 0.4814386, 0.5228829, 0.5820397, 0.6334212, 0.7080547, 0.7733747, 0.8693074, 0.9628563, 1.136772, 1.327031", \
          "0.2470395, 0.276068, 0.3012967, 0.3439731, 0.3802811, 0.4122768, 0.4673671, 0.514127, 0.5708045, 0.6202645, 0.6905094, 0.751774, 0.8396918, 0.9161615, 1.027178, 1.124656, 1.279699, 1.451179" \
        );
      }
      cell_fall (delay_template_16x18) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.03506284, 0.04113359, 0.04707723, 0.05876628, 0.07032773, 0.08182263, 0.104718, 0.1275497, 0.159297, 0.1910261, 0.2434552, 0.2958646, 0.3836172, 0.4713536, 0.6175489, 0.7636792, 1.007313, 1.250923", \
          "0.03883061, 0.04490884, 0.05087777, 0.06262625, 0.07423183, 0.08576297, 0.1087113, 0.1315762, 0.1633624, 0.1951081, 0.2475607, 0.2999817, 0.387755, 0.4754791, 0.6216843, 0.7678442, 1.011488, 1.2551", \
          "0.04248885, 0.04855001, 0.05452161, 0.06629338, 0.07793045, 0.08948684, 0.1124761, 0.1353672, 0.1671806, 0.1989376, 0.2514236, 0.3038643, 0.3916195, 0.4793756, 0.6255905, 0.7717594, 1.015427, 1.259089", \
          "0.04962013, 0.05568153, 0.0616358, 0.07341231, 0.08507319, 0.09666292, 0.1197033, 0.1426393, 0.1744985, 0.2062919, 0.2588093, 0.3112657, 0.3990662, 0.4868514, 0.6330659, 0.7792613, 1.022931, 1.266586", \
          "0.05564466, 0.06252067, 0.06868013, 0.08045236, 0.09211909, 0.1037209, 0.1267948, 0.1497656, 0.1816535, 0.2134761, 0.2660214, 0.3185154, 0.4063313, 0.494113, 0.6403619, 0.7865987, 1.030267, 1.273903", \
          "0.06094021, 0.06841672, 0.07523058, 0.0874755, 0.09914739, 0.1107568, 0.133849, 0.1568402, 0.188762, 0.2206052, 0.2731821, 0.3256851, 0.4135405, 0.5013146, 0.6475955, 0.7938069, 1.037507, 1.281119", \
          "0.0699933, 0.0786968, 0.08648727, 0.1004358, 0.1130502, 0.1247122, 0.1478395, 0.1708591, 0.2028211, 0.2347031, 0.2873206, 0.339866, 0.4277467, 0.5155691, 0.6618792, 0.8081145, 1.051827, 1.295532", \
          "0.07760087, 0.08753007, 0.0963076, 0.1117883, 0.1255823, 0.1383312, 0.1618341, 0.1848861, 0.2168794, 0.2487839, 0.3014503, 0.354025, 0.4419503, 0.5297902, 0.6761187, 0.8223759, 1.066123, 1.309828", \
          "0.08995143, 0.1022322, 0.1129373, 0.1314604, 0.1476097, 0.1622762, 0.1888436, 0.2130514, 0.2451247, 0.2770791, 0.3298124, 0.3824482, 0.4704316, 0.5583317, 0.7047029, 0.8510231, 1.094752, 1.338484", \
          "0.09978126, 0.1142078, 0.1267086, 0.1481355, 0.1665761, 0.1831335, 0.2126996, 0.2392924, 0.273321, 0.3053876, 0.3581924, 0.4108747, 0.4989318, 0.5868698, 0.7332942, 0.8796414, 1.123435, 1.367192", \
          "0.1152915, 0.1334071, 0.1490591, 0.1757204, 0.1984282, 0.2185786, 0.253947, 0.2851235, 0.3242699, 0.3601764, 0.415022, 0.4678242, 0.5560105, 0.6440379, 0.79059, 0.936971, 1.180884, 1.42465", \
          "0.1278495, 0.1489813, 0.1672596, 0.1984067, 0.2248832, 0.2482896, 0.2890777, 0.3246284, 0.3687157, 0.4086615, 0.4689619, 0.5245637, 0.6130612, 0.7011857, 0.8478189, 0.9942943, 1.238293, 1.482064", \
          "0.1490367, 0.1748105, 0.1972267, 0.2356132, 0.2683547, 0.297317, 0.3476482, 0.391183, 0.4445273, 0.4921744, 0.5628714, 0.6269123, 0.7248229, 0.8152483, 0.9621627, 1.108788, 1.352908, 1.596765", \
          "0.1675246, 0.1968988, 0.2225493, 0.26668, 0.3044963, 0.338047, 0.3964532, 0.4469662, 0.5086591, 0.5634247, 0.6439655, 0.7160832, 0.8249505, 0.9241609, 1.076351, 1.223222, 1.467498, 1.711508", \
          "0.1991837, 0.2344795, 0.2653886, 0.3187763, 0.3647477, 0.4056952, 0.4773056, 0.5394573, 0.6154179, 0.6827454, 0.781102, 0.868275, 0.9979128, 1.114013, 1.288831, 1.448627, 1.696539, 1.940902", \
          "0.2258909, 0.2661378, 0.3014446, 0.3625387, 0.415247, 0.462288, 0.5447291, 0.6164848, 0.7044289, 0.7824292, 0.8963528, 0.997066, 1.145843, 1.277907, 1.474373, 1.651666, 1.920912, 2.169939" \
        );
      }
      fall_transition (delay_template_16x18) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.01947054, 0.02707022, 0.03466129, 0.04982842, 0.06499272, 0.08014991, 0.1104534, 0.1407661, 0.1829901, 0.2251933, 0.2949929, 0.3648212, 0.4817355, 0.5986422, 0.7934592, 0.9882422, 1.312884, 1.637534", \
          "0.01947674, 0.02707075, 0.03466086, 0.04983128, 0.06499084, 0.08014717, 0.1104556, 0.140769, 0.1829879, 0.2251842, 0.2950069, 0.3648167, 0.4817416, 0.5985716, 0.7934128, 0.9882384, 1.312946, 1.637558", \
          "0.01953496, 0.02708291, 0.03466373, 0.04983061, 0.06499312, 0.0801506, 0.1104521, 0.140769, 0.1829757, 0.2251946, 0.2950103, 0.364823, 0.4817164, 0.5986197, 0.7934172, 0.9882334, 1.312976, 1.637701", \
          "0.02110446, 0.02798456, 0.03508638, 0.04985059, 0.06498926, 0.08015152, 0.1104628, 0.1407707, 0.1829785, 0.2251813, 0.2950107, 0.364819, 0.4817196, 0.5986453, 0.7934234, 0.9882164, 1.31295, 1.637681", \
          "0.02371187, 0.03007328, 0.03677883, 0.05077143, 0.06524497, 0.0801635, 0.1104606, 0.1407697, 0.1829867, 0.2251774, 0.294996, 0.3648215, 0.4817187, 0.5985747, 0.7933954, 0.9882774, 1.312965, 1.637578", \
          "0.02644448, 0.03285424, 0.03912526, 0.05247205, 0.06645193, 0.08083525, 0.1104691, 0.1407698, 0.182988, 0.2251936, 0.2950036, 0.3648072, 0.4817106, 0.5985834, 0.7933986, 0.9882453, 1.312948, 1.637607", \
          "0.03161582, 0.03853927, 0.04506785, 0.05733771, 0.07029959, 0.08384526, 0.1120511, 0.1412263, 0.182981, 0.225203, 0.2950005, 0.3648168, 0.4817206, 0.5986189, 0.7933929, 0.988246, 1.312974, 1.637705", \
          "0.03681627, 0.04408943, 0.05086022, 0.06359841, 0.07564, 0.08835157, 0.1152136, 0.1433262, 0.1837657, 0.2252202, 0.2950083, 0.3648329, 0.4816961, 0.5985701, 0.793425, 0.9882378, 1.312938, 1.637721", \
          "0.04704201, 0.05505816, 0.06238149, 0.07584329, 0.08847385, 0.1005996, 0.12481, 0.1508103, 0.1888873, 0.2283805, 0.2957546, 0.3648367, 0.4817196, 0.5985705, 0.7934341, 0.9882285, 1.312899, 1.63767", \
          "0.05686536, 0.06563524, 0.07352851, 0.0878072, 0.1009701, 0.1135549, 0.1375167, 0.1614651, 0.1972232, 0.2348077, 0.299627, 0.3665752, 0.4817138, 0.5986313, 0.79337, 0.9882305, 1.312853, 1.637698", \
          "0.07540407, 0.08550569, 0.09451908, 0.1105859, 0.125046, 0.1385771, 0.1639061, 0.1880457, 0.2204808, 0.25449, 0.3143039, 0.3771437, 0.4867987, 0.5999855, 0.7934349, 0.9882321, 1.312882, 1.637682", \
          "0.09255517, 0.1038267, 0.113915, 0.1317145, 0.1476108, 0.1621957, 0.1890694, 0.214364, 0.2478875, 0.28017, 0.3353854, 0.3943683, 0.4986613, 0.6075256, 0.7953958, 0.9882308, 1.313017, 1.637561", \
          "0.1229387, 0.1364597, 0.1485445, 0.1698769, 0.1885239, 0.2054835, 0.2360229, 0.2638013, 0.2999824, 0.3341912, 0.3887917, 0.4418563, 0.5361423, 0.6368635, 0.8134762, 0.9974502, 1.313991, 1.637598", \
          "0.1492642, 0.1650127, 0.1790853, 0.2036933, 0.2251307, 0.2443249, 0.2787884, 0.3094663, 0.3485958, 0.3852252, 0.4421679, 0.4967769, 0.5861547, 0.678907, 0.8451844, 1.020461, 1.325277, 1.640621", \
          "0.1950721, 0.2146267, 0.2321336, 0.262807, 0.2893241, 0.3129936, 0.3547704, 0.3914798, 0.4371423, 0.4787646, 0.5424052, 0.6015665, 0.6956156, 0.785833, 0.9346395, 1.094098, 1.376937, 1.674372", \
          "0.2361989, 0.2588043, 0.2790603, 0.3148447, 0.3458241, 0.3734485, 0.4217754, 0.4641639, 0.5166151, 0.5634184, 0.6338774, 0.6986614, 0.798984, 0.8931555, 1.044315, 1.192381, 1.455095, 1.735725" \
        );
      }
    }
  }
  pin (A) {
    direction : input;
    capacitance : 0.003748981;
    rise_capacitance : 0.003748981;
    fall_capacitance : 0.003748948;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0023423, 0.0024819, 0.0026463, 0.0027442, 0.0028273, 0.0028881, 0.0029438, 0.0029958, 0.0030442, 0.0030917");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.002202, 0.002366, 0.0025581, 0.0026716, 0.0027718, 0.0028531, 0.0029408, 0.003041, 0.0031538, 0.0032817");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0024821, 0.0027185, 0.0033741, 0.0044905, 0.0058978, 0.005921, 0.0058422, 0.0057629, 0.0056865, 0.0056099");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0028106, 0.0031169, 0.0040013, 0.0052817, 0.0059715, 0.0058759, 0.0057401, 0.0055786, 0.0053938, 0.0051823");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0091655, 0.0084618, 0.0070671, 0.0051476, 0.0028286, 0.0026414, 0.0026196, 0.0026079, 0.0026014, 0.0025975");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0090242, 0.0081547, 0.0063481, 0.0041434, 0.0028578, 0.0027975, 0.0027815, 0.0027725, 0.0027675, 0.0027645");
      }
    }
  }
  pin (B) {
    direction : input;
    capacitance : 0.00369352;
    rise_capacitance : 0.00369352;
    fall_capacitance : 0.003622035;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.002468, 0.0025374, 0.0026312, 0.0027092, 0.0028178, 0.002952, 0.0031262, 0.0032439, 0.0032868, 0.0033154");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0024479, 0.0025156, 0.0026069, 0.0026724, 0.0027377, 0.0027934, 0.0028525, 0.0029169, 0.0029873, 0.0030679");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.002751, 0.0030508, 0.0037408, 0.0044819, 0.0056113, 0.0056473, 0.0053652, 0.0051719, 0.0051021, 0.0050548");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.002693, 0.0028635, 0.0033822, 0.0042147, 0.0052889, 0.0053737, 0.0053216, 0.0052411, 0.0051436, 0.005026");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0081707, 0.0075474, 0.0062779, 0.0049716, 0.0030054, 0.0026159, 0.0026031, 0.002598, 0.0025953, 0.0025936");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0079508, 0.0075258, 0.0065196, 0.0051074, 0.0033332, 0.003067, 0.0029983, 0.0029591, 0.0029313, 0.0029091");
      }
    }
  }
}

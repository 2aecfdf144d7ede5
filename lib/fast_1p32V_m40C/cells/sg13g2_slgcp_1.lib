/* written by unwound-rc characterise: sg13g2_slgcp_1 at fast_1p32V_m40C */
cell (sg13g2_slgcp_1) {
  area : 30.8448;
  clock_gating_integrated_cell : "latch_posedge_precontrol";
  pin (int_GATE) {
    direction : internal;
    internal_node : "int_GATE";
  }
  pin (GCLK) {
    direction : output;
    clock_gate_out_pin : true;
    state_function : "CLK * int_GATE";
    max_capacitance : 0.3;
    timing () {
      related_pin : "CLK";
      timing_sense : positive_unate;
      timing_type : combinational;
      cell_rise (delay_template_14x12) {
        index_1 ("0.0186, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.04998084, 0.05736382, 0.06350439, 0.07449652, 0.0848211, 0.09489119, 0.1087332, 0.1224898, 0.1677474, 0.2433106, 0.369122, 0.5787436", \
          "0.06172111, 0.06904648, 0.07515078, 0.08611809, 0.09644571, 0.1065261, 0.1203851, 0.1341525, 0.1794338, 0.2550272, 0.3808603, 0.5904904", \
          "0.06703993, 0.07446056, 0.0805851, 0.09156341, 0.1018957, 0.1119759, 0.1258444, 0.1396131, 0.1849121, 0.2605083, 0.386349, 0.5959757", \
          "0.07166505, 0.07930771, 0.08556432, 0.0966169, 0.1069658, 0.1170531, 0.1309185, 0.1446924, 0.1899946, 0.2656037, 0.3914495, 0.6010888", \
          "0.07965524, 0.08761668, 0.09403772, 0.1053272, 0.1158295, 0.1259806, 0.1398646, 0.1536374, 0.1989399, 0.2745541, 0.4004017, 0.6100264", \
          "0.08647487, 0.09476154, 0.1013532, 0.1128002, 0.1233581, 0.1335757, 0.1475718, 0.161391, 0.2066971, 0.2822972, 0.408146, 0.6177896", \
          "0.09789103, 0.106822, 0.113776, 0.1255737, 0.1362689, 0.1465358, 0.1605425, 0.1744038, 0.2199197, 0.2955065, 0.4213426, 0.630969", \
          "0.1073967, 0.1169362, 0.1242695, 0.1364602, 0.1473244, 0.157663, 0.1716993, 0.1855588, 0.2310473, 0.3068048, 0.4326124, 0.6422169", \
          "0.1232266, 0.1338254, 0.141908, 0.1549716, 0.1662625, 0.1768178, 0.1909879, 0.2048896, 0.2503386, 0.3261051, 0.4520752, 0.6616435", \
          "0.136523, 0.1479803, 0.1567397, 0.1706974, 0.1824843, 0.1933262, 0.2077152, 0.2217323, 0.2672963, 0.343017, 0.4690259, 0.6786915", \
          "0.1585753, 0.1713506, 0.1812299, 0.196849, 0.2096878, 0.2211931, 0.2361472, 0.2505079, 0.2966468, 0.372688, 0.4986812, 0.7084746", \
          "0.1767112, 0.1904879, 0.2012608, 0.2183245, 0.2321975, 0.2444182, 0.2600205, 0.2747939, 0.3216832, 0.3984359, 0.5248389, 0.7346129", \
          "0.2060938, 0.2213587, 0.2335008, 0.2529131, 0.2686566, 0.282307, 0.2993155, 0.3150304, 0.3635998, 0.442038, 0.570294, 0.7809718", \
          "0.2299693, 0.2463236, 0.2595019, 0.2807744, 0.2981083, 0.3130806, 0.3315199, 0.3482649, 0.3986908, 0.4787839, 0.6092131, 0.8221175" \
        );
      }
      rise_transition (delay_template_14x12) {
        index_1 ("0.0186, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.01272523, 0.0194752, 0.0261276, 0.03965371, 0.05345414, 0.06744741, 0.08711968, 0.1069229, 0.1728006, 0.2834798, 0.468098, 0.776017", \
          "0.01285552, 0.0195688, 0.02620094, 0.03969151, 0.05348001, 0.06746202, 0.08713087, 0.1069312, 0.1727824, 0.2834651, 0.4680156, 0.776024", \
          "0.01345263, 0.01995235, 0.026451, 0.03982748, 0.05355845, 0.06751057, 0.08715963, 0.1069446, 0.1728036, 0.2834823, 0.468108, 0.775932", \
          "0.01405778, 0.02059259, 0.02699893, 0.04017835, 0.0537686, 0.06763573, 0.0872225, 0.106983, 0.1728064, 0.283438, 0.4681081, 0.7757326", \
          "0.01518452, 0.02167225, 0.02803167, 0.04107147, 0.05448674, 0.0682029, 0.0876253, 0.1072581, 0.172851, 0.2834837, 0.4680805, 0.7759763", \
          "0.01630531, 0.02275723, 0.02899507, 0.04183152, 0.05516966, 0.06879026, 0.08808564, 0.107639, 0.173087, 0.2834958, 0.4680293, 0.776015", \
          "0.01847646, 0.02494417, 0.03099292, 0.04337893, 0.05635102, 0.06976505, 0.0889062, 0.1083481, 0.1735371, 0.2838191, 0.4680989, 0.7760208", \
          "0.02050849, 0.02708994, 0.03302893, 0.04503393, 0.0576495, 0.07078205, 0.08963989, 0.1089278, 0.1739779, 0.2841087, 0.4682769, 0.7760029", \
          "0.02414648, 0.03109867, 0.03703202, 0.0485385, 0.06055695, 0.07316142, 0.09145178, 0.1103125, 0.1746859, 0.2846493, 0.4687829, 0.7761984", \
          "0.0273059, 0.03466137, 0.04075897, 0.05206884, 0.06366944, 0.07585395, 0.09363882, 0.1121004, 0.1756651, 0.2851812, 0.4690178, 0.7765146", \
          "0.0327224, 0.04077115, 0.04735133, 0.0587761, 0.06992196, 0.08152723, 0.09855474, 0.1163821, 0.1785381, 0.2868101, 0.4701297, 0.7768078", \
          "0.03744776, 0.04602394, 0.05307997, 0.06494042, 0.07596065, 0.08721404, 0.103701, 0.1210441, 0.1821411, 0.289469, 0.4717549, 0.77785", \
          "0.04574814, 0.0550521, 0.06288523, 0.07585314, 0.08717964, 0.09819439, 0.1140012, 0.1306181, 0.1900055, 0.2961564, 0.4770819, 0.7815585", \
          "0.05309572, 0.06286455, 0.07130018, 0.08533209, 0.09728436, 0.1084612, 0.1240076, 0.1401683, 0.1981677, 0.3034818, 0.4842543, 0.7870225" \
        );
      }
      cell_fall (delay_template_14x12) {
        index_1 ("0.0186, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.04098835, 0.04723826, 0.05238499, 0.06158144, 0.07023729, 0.07871121, 0.09059966, 0.102722, 0.1419207, 0.204936, 0.310067, 0.4854149", \
          "0.05629149, 0.06247007, 0.06760043, 0.07681494, 0.08550061, 0.09400179, 0.1059263, 0.1180797, 0.1572987, 0.2203445, 0.325495, 0.5008645", \
          "0.06301718, 0.06936396, 0.07453426, 0.08377774, 0.09247598, 0.1009873, 0.1129358, 0.1251134, 0.164296, 0.2273511, 0.3325117, 0.5079017", \
          "0.06876152, 0.0753168, 0.08062188, 0.08997938, 0.09870129, 0.1072211, 0.1191897, 0.1313863, 0.1705177, 0.2335736, 0.3387319, 0.514133", \
          "0.07832232, 0.08525658, 0.09073997, 0.100296, 0.1091538, 0.1177734, 0.1298019, 0.1420216, 0.1810308, 0.2440728, 0.3492329, 0.5246121", \
          "0.08625405, 0.09355118, 0.09921647, 0.1089345, 0.1178478, 0.1264955, 0.138658, 0.1509998, 0.1898898, 0.2528977, 0.3580467, 0.5333816", \
          "0.09920056, 0.1071572, 0.1131849, 0.1232474, 0.1322938, 0.1410052, 0.153277, 0.1657438, 0.2046542, 0.2676066, 0.3726986, 0.5480389", \
          "0.1096819, 0.1182092, 0.1245866, 0.135009, 0.1442104, 0.1530077, 0.1653972, 0.1779644, 0.2167643, 0.2797507, 0.3847993, 0.5601287", \
          "0.1264394, 0.1359007, 0.1429218, 0.1540794, 0.1636393, 0.1726622, 0.1853129, 0.1980482, 0.2366158, 0.29943, 0.4045438, 0.579802", \
          "0.1398036, 0.1500084, 0.1575933, 0.1694689, 0.1794228, 0.1887171, 0.2016598, 0.2145354, 0.2528671, 0.3155239, 0.4205439, 0.595842", \
          "0.1608281, 0.1721886, 0.1807095, 0.1939121, 0.2046851, 0.2145793, 0.2281659, 0.2412813, 0.2791758, 0.3415463, 0.4464379, 0.6221163", \
          "0.1773657, 0.1896258, 0.1989045, 0.2132838, 0.2248622, 0.2353612, 0.2496273, 0.262979, 0.300514, 0.363232, 0.4690795, 0.644796", \
          "0.2029633, 0.2166091, 0.2270875, 0.2434477, 0.2565114, 0.2681032, 0.283696, 0.2976604, 0.3349585, 0.39995, 0.5069347, 0.6834135", \
          "0.2226797, 0.2373925, 0.2488223, 0.2668022, 0.2811786, 0.2936918, 0.3104448, 0.3253178, 0.3639417, 0.430032, 0.5383989, 0.7163614" \
        );
      }
      fall_transition (delay_template_14x12) {
        index_1 ("0.0186, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.0101907, 0.01558689, 0.0209187, 0.03178552, 0.04313183, 0.05505524, 0.07149605, 0.08723741, 0.1391136, 0.2256788, 0.3718171, 0.6159786", \
          "0.0104518, 0.0157964, 0.02108018, 0.03188153, 0.043199, 0.05510932, 0.07152211, 0.08725032, 0.1391075, 0.2256418, 0.3718113, 0.6159788", \
          "0.01129865, 0.01637408, 0.02148956, 0.03210492, 0.04335992, 0.05523848, 0.07158333, 0.08727687, 0.1390961, 0.2256008, 0.3718379, 0.6159788", \
          "0.01210707, 0.01715356, 0.02215864, 0.03258441, 0.04371045, 0.05548709, 0.07170595, 0.087336, 0.1390998, 0.2255401, 0.3718372, 0.6159461", \
          "0.01360278, 0.01849914, 0.02337423, 0.03362786, 0.04459633, 0.05623448, 0.07221464, 0.08769197, 0.1391538, 0.225457, 0.371868, 0.615989", \
          "0.0149704, 0.01978984, 0.02451188, 0.03450035, 0.04542495, 0.05700514, 0.07276691, 0.08812398, 0.1394114, 0.2255247, 0.3718827, 0.6160142", \
          "0.01739335, 0.02219036, 0.02670175, 0.03624569, 0.04693484, 0.05837834, 0.07385407, 0.08902608, 0.1399673, 0.2260119, 0.372057, 0.6160276", \
          "0.01950054, 0.02436959, 0.02876455, 0.03797377, 0.04846568, 0.05972155, 0.07485164, 0.08979372, 0.1404474, 0.2264264, 0.3724063, 0.6160941", \
          "0.02311098, 0.02821851, 0.03255936, 0.04136538, 0.05156677, 0.06240574, 0.07684471, 0.09132298, 0.1411746, 0.2271427, 0.3730253, 0.6166155", \
          "0.0262093, 0.03156783, 0.03598232, 0.04463274, 0.0546633, 0.06506065, 0.07883107, 0.09286257, 0.1418779, 0.2276778, 0.3735821, 0.6170631", \
          "0.03154275, 0.03733784, 0.0420203, 0.05075835, 0.06068837, 0.07020782, 0.08275428, 0.09594055, 0.1434562, 0.2292403, 0.3746301, 0.6179438", \
          "0.03620463, 0.04235255, 0.04732368, 0.0563801, 0.06638746, 0.07510745, 0.08659103, 0.09899874, 0.1463876, 0.2313898, 0.3761007, 0.6189682", \
          "0.04440634, 0.05109857, 0.05657283, 0.06636198, 0.07674672, 0.08424557, 0.09400359, 0.1066173, 0.1528425, 0.2366452, 0.3804331, 0.621982", \
          "0.05171844, 0.05881321, 0.06469885, 0.07507282, 0.08601167, 0.09278513, 0.1026183, 0.1148228, 0.1596341, 0.2424399, 0.3858785, 0.6266146" \
        );
      }
    }
  }
  pin (CLK) {
    direction : input;
    clock : true;
    clock_gate_clock_pin : true;
    capacitance : 0.006521827;
    rise_capacitance : 0.006521827;
    fall_capacitance : 0.006103105;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0043715, 0.0044867, 0.0046701, 0.004851, 0.0051022, 0.0053072, 0.005447, 0.0055609, 0.0056708, 0.0057871");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0046028, 0.0047388, 0.0048743, 0.0049517, 0.0050167, 0.0050646, 0.0051094, 0.0051527, 0.0051946, 0.0052371");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0052812, 0.0059833, 0.0072334, 0.0085721, 0.0095599, 0.0097872, 0.0095815, 0.0093947, 0.0092133, 0.0090203");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0049992, 0.0051831, 0.005721, 0.0064582, 0.0071138, 0.0084765, 0.0086077, 0.008566, 0.0085123, 0.0084541");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.013759, 0.012417, 0.010084, 0.0076232, 0.0055135, 0.0046596, 0.0046178, 0.0046119, 0.0046085, 0.0046065");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.01151, 0.010894, 0.0097484, 0.0084494, 0.0073038, 0.0051402, 0.0048314, 0.0047856, 0.0047632, 0.0047454");
      }
    }
  }
  pin (GATE) {
    direction : input;
    clock_gate_enable_pin : true;
    capacitance : 0.002953041;
    rise_capacitance : 0.002953041;
    fall_capacitance : 0.002952932;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0017987, 0.0019165, 0.0020892, 0.0022072, 0.0023096, 0.0023861, 0.0024594, 0.0025335, 0.0026095, 0.0026914");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0018553, 0.0019512, 0.002048, 0.0021065, 0.0021592, 0.0022005, 0.0022411, 0.0022821, 0.0023233, 0.0023663");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0024112, 0.0027403, 0.0035453, 0.0045427, 0.0046352, 0.0045154, 0.0043967, 0.0042752, 0.0041498, 0.004014");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0019733, 0.0021176, 0.0026087, 0.0034365, 0.0045619, 0.0047101, 0.0046618, 0.0046017, 0.004538, 0.0044692");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0066518, 0.0058635, 0.0042244, 0.0024331, 0.002038, 0.0020254, 0.0020194, 0.0020162, 0.0020143, 0.0020131");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.007167, 0.0067107, 0.0057314, 0.0043437, 0.0025233, 0.0021976, 0.002168, 0.0021545, 0.0021471, 0.0021426");
      }
    }
  }
  pin (SCE) {
    direction : input;
    clock_gate_test_pin : true;
    capacitance : 0.002902773;
    rise_capacitance : 0.002853974;
    fall_capacitance : 0.002902773;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0020248, 0.002075, 0.0021482, 0.0022072, 0.0022673, 0.0023163, 0.0023636, 0.0024093, 0.0024523, 0.0024947");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0019459, 0.0019959, 0.0020777, 0.0021781, 0.0023388, 0.002465, 0.0025238, 0.0025573, 0.0025879, 0.0026202");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0022407, 0.0024299, 0.0029441, 0.0036912, 0.0041865, 0.0041594, 0.0041045, 0.0040453, 0.0039868, 0.003927");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0023491, 0.002669, 0.0031798, 0.0036222, 0.0041796, 0.0041266, 0.0040383, 0.003985, 0.0039352, 0.003882");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0058468, 0.0054375, 0.0044832, 0.0032153, 0.0023223, 0.0022402, 0.0022037, 0.0021793, 0.0021615, 0.0021471");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0061255, 0.0055209, 0.0045498, 0.0036354, 0.0023971, 0.002161, 0.0021461, 0.0021417, 0.0021391, 0.0021375");
      }
    }
  }
  statetable ("CLK GATE SCE", "int_GATE") {
    table : "L L L : - : L,\
                 L L H : - : H,\
                 L H L : - : H,\
                 L H H : - : H,\
                 H - - : - : N";
  }
}

/* written by unwound-rc characterise: sg13g2_buf_1 at fast_1p32V_m40C */
cell (sg13g2_buf_1) {
  area : 7.2576;
  pin (X) {
    direction : output;
    function : "A";
    max_capacitance : 0.3;
    timing () {
      related_pin : "A";
      timing_sense : positive_unate;
      timing_type : combinational;
      cell_rise (delay_template_15x10) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.03224886, 0.03836449, 0.04377481, 0.05401927, 0.0739053, 0.1013036, 0.1464573, 0.2219459, 0.347744, 0.5573464", \
          "0.04014441, 0.04617537, 0.05155659, 0.06180218, 0.08173398, 0.1091826, 0.1543777, 0.2299084, 0.3557018, 0.565303", \
          "0.04701442, 0.05318748, 0.05855819, 0.06877459, 0.08870251, 0.1161709, 0.1613796, 0.2369181, 0.3627451, 0.5723639", \
          "0.05265866, 0.05903071, 0.06450523, 0.07476501, 0.09466042, 0.122117, 0.1673307, 0.2428992, 0.3687083, 0.5782979", \
          "0.05753908, 0.06411759, 0.0696414, 0.07996519, 0.09988915, 0.1273227, 0.1725408, 0.2480969, 0.3738899, 0.5835366", \
          "0.06573504, 0.07274759, 0.07841033, 0.08876129, 0.1087566, 0.1362129, 0.1813904, 0.2569325, 0.3827173, 0.5923356", \
          "0.07263111, 0.08007085, 0.08590575, 0.09632636, 0.1162685, 0.1438021, 0.1889709, 0.2644754, 0.3902558, 0.5998952", \
          "0.08412622, 0.0923489, 0.09857956, 0.1092411, 0.1291399, 0.1565672, 0.2018526, 0.2773306, 0.4030871, 0.6126359", \
          "0.09367657, 0.1025745, 0.1092219, 0.1202253, 0.1401724, 0.1675228, 0.2127146, 0.2883169, 0.4139902, 0.6235494", \
          "0.1094389, 0.1194301, 0.1268711, 0.1387155, 0.1590097, 0.1863202, 0.2313919, 0.3069155, 0.4327145, 0.642182", \
          "0.1224767, 0.1333188, 0.1414572, 0.1541992, 0.1750742, 0.202486, 0.2475883, 0.3230278, 0.4488137, 0.6582857", \
          "0.1439191, 0.1560374, 0.1653144, 0.179757, 0.2021644, 0.2300544, 0.2754602, 0.3511171, 0.4768418, 0.6864056", \
          "0.1616996, 0.1747686, 0.1849444, 0.200879, 0.2250155, 0.2536584, 0.2995009, 0.3757101, 0.5017466, 0.7112739", \
          "0.1911509, 0.2056128, 0.2171689, 0.2355487, 0.2631177, 0.2938617, 0.3408031, 0.4183007, 0.5458575, 0.7560932", \
          "0.2158076, 0.231299, 0.2439035, 0.2642413, 0.2949166, 0.3281723, 0.3765927, 0.4553634, 0.5847573, 0.7968292" \
        );
      }
      rise_transition (delay_template_15x10) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.009531142, 0.01619534, 0.02307832, 0.03715149, 0.06569214, 0.1056247, 0.1717013, 0.2824672, 0.4669685, 0.7747155", \
          "0.00971458, 0.01629543, 0.02312965, 0.03716833, 0.06569327, 0.1056041, 0.1717222, 0.2823562, 0.4669806, 0.7750073", \
          "0.01069284, 0.01682482, 0.02342858, 0.03725985, 0.0657095, 0.1056181, 0.1717033, 0.2824666, 0.4668569, 0.7746237", \
          "0.01163238, 0.017611, 0.02400197, 0.03758651, 0.06578186, 0.1056314, 0.1716854, 0.2823889, 0.4670106, 0.774704", \
          "0.0125458, 0.01829194, 0.02458696, 0.03795621, 0.06599386, 0.1056782, 0.1717258, 0.2823819, 0.4671124, 0.774986", \
          "0.01422809, 0.01970425, 0.0256347, 0.03867621, 0.06639606, 0.1059526, 0.1718288, 0.282369, 0.4671132, 0.7746506", \
          "0.01574104, 0.02109827, 0.02674688, 0.03934956, 0.06682462, 0.1062388, 0.1720388, 0.2824937, 0.4671018, 0.7748088", \
          "0.01839851, 0.02377423, 0.02903799, 0.04085911, 0.06751601, 0.1067342, 0.1723996, 0.2828281, 0.4669946, 0.7750154", \
          "0.02071955, 0.02626104, 0.03133411, 0.04252726, 0.06836709, 0.1071358, 0.1727677, 0.2829903, 0.4673772, 0.7743309", \
          "0.02475809, 0.03072282, 0.03576308, 0.04613812, 0.07049712, 0.1082647, 0.1733274, 0.2836009, 0.4674907, 0.7745407", \
          "0.02829402, 0.03465326, 0.03986336, 0.04985294, 0.07301534, 0.1098028, 0.1742165, 0.2841026, 0.4681342, 0.7752128", \
          "0.03448663, 0.04145099, 0.04714845, 0.05711777, 0.07862557, 0.1136675, 0.1767332, 0.2857841, 0.4692026, 0.775515", \
          "0.03998365, 0.04737879, 0.0535431, 0.06393573, 0.08454378, 0.1181323, 0.1799538, 0.288241, 0.4706624, 0.7765494", \
          "0.04977971, 0.05774502, 0.06466491, 0.07620031, 0.0964803, 0.1278549, 0.1873971, 0.2943564, 0.4758848, 0.7803517", \
          "0.05859908, 0.06694153, 0.07442793, 0.08704918, 0.108067, 0.1381282, 0.1955891, 0.301237, 0.4823007, 0.7855957" \
        );
      }
      cell_fall (delay_template_15x10) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.03424768, 0.04005885, 0.04493967, 0.05382362, 0.07064782, 0.09365523, 0.1314934, 0.1947195, 0.3000185, 0.4754449", \
          "0.04186223, 0.04761767, 0.05249621, 0.06140754, 0.0782814, 0.1013278, 0.1391934, 0.2024396, 0.3077509, 0.483185", \
          "0.04858946, 0.05448069, 0.05938383, 0.06831374, 0.0852088, 0.1082725, 0.146154, 0.2094137, 0.3147256, 0.4901997", \
          "0.05394224, 0.06008635, 0.06516642, 0.07421599, 0.09111717, 0.1141745, 0.1520655, 0.2153352, 0.3206497, 0.4960996", \
          "0.05850541, 0.06483912, 0.06999184, 0.07919687, 0.09623425, 0.1192775, 0.1571472, 0.2203992, 0.3257423, 0.5011976", \
          "0.06601269, 0.07272299, 0.07804167, 0.08736599, 0.1045788, 0.1277969, 0.1656282, 0.2288472, 0.3341564, 0.5096466", \
          "0.07217559, 0.07924611, 0.08473812, 0.09420032, 0.1114405, 0.1347271, 0.1727001, 0.2358842, 0.3411482, 0.5165913", \
          "0.08213091, 0.08985904, 0.09570965, 0.105488, 0.1228401, 0.1460643, 0.1841527, 0.2474985, 0.3526954, 0.5280624", \
          "0.09009055, 0.09839048, 0.1046016, 0.1147409, 0.1322777, 0.1554787, 0.1934792, 0.2569649, 0.3622115, 0.5375239", \
          "0.1025957, 0.1118293, 0.1187188, 0.1296409, 0.1477249, 0.1710359, 0.208955, 0.2722895, 0.3778156, 0.5531246", \
          "0.1123257, 0.1223002, 0.1297888, 0.1414992, 0.1602611, 0.1838332, 0.2218416, 0.2851277, 0.3905037, 0.5661042", \
          "0.1270679, 0.138188, 0.146668, 0.1598539, 0.1801345, 0.2044662, 0.242926, 0.3065356, 0.4119359, 0.5874478", \
          "0.1380672, 0.1500735, 0.1593503, 0.1738433, 0.1957016, 0.220983, 0.260056, 0.3242813, 0.4301841, 0.6056917", \
          "0.153812, 0.167165, 0.1776985, 0.1943676, 0.2192691, 0.2467443, 0.2873328, 0.3529887, 0.4605864, 0.6372925", \
          "0.1646436, 0.1790265, 0.1905502, 0.2089935, 0.2366533, 0.2664781, 0.3088811, 0.3760359, 0.4855522, 0.6643681" \
        );
      }
      fall_transition (delay_template_15x10) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.009132682, 0.0145602, 0.01996587, 0.03093633, 0.05332551, 0.08488425, 0.1373105, 0.2251847, 0.3716781, 0.6157453", \
          "0.009270344, 0.01466442, 0.02003756, 0.03096912, 0.05333396, 0.08488449, 0.1373123, 0.2251863, 0.3716661, 0.6157431", \
          "0.01019653, 0.01523263, 0.02038619, 0.03112826, 0.05337525, 0.08489779, 0.1373043, 0.2251733, 0.3716204, 0.6158306", \
          "0.0111394, 0.016164, 0.02118451, 0.03164783, 0.05355323, 0.08492995, 0.1373066, 0.2251847, 0.3716534, 0.6157395", \
          "0.01200878, 0.01689597, 0.02190253, 0.03225533, 0.05394548, 0.0850859, 0.1373246, 0.2251723, 0.3716293, 0.6158456", \
          "0.01361026, 0.01831942, 0.02309411, 0.03322668, 0.05471908, 0.08563444, 0.1376003, 0.225195, 0.3716524, 0.6158533", \
          "0.01505749, 0.0196779, 0.02427276, 0.03407731, 0.05533687, 0.08613558, 0.1379677, 0.2254045, 0.3716636, 0.6158339", \
          "0.01762731, 0.02222531, 0.02657193, 0.03582943, 0.05633776, 0.08688683, 0.1386139, 0.2259358, 0.3719284, 0.615779", \
          "0.01989052, 0.02457618, 0.02879603, 0.03763127, 0.0574493, 0.08748977, 0.1391451, 0.2263792, 0.3723076, 0.615924", \
          "0.02384638, 0.02879716, 0.03298271, 0.0413041, 0.05999509, 0.08904289, 0.1399076, 0.2271316, 0.3729539, 0.6165378", \
          "0.02732376, 0.03253354, 0.03683246, 0.04492636, 0.06278075, 0.09097698, 0.1410766, 0.2277182, 0.373527, 0.6169706", \
          "0.03344895, 0.03908148, 0.04371724, 0.05182632, 0.06860705, 0.09543778, 0.144254, 0.2297952, 0.3748204, 0.6178838", \
          "0.03889838, 0.04486289, 0.04982427, 0.05823494, 0.07450486, 0.1002666, 0.1480511, 0.2327565, 0.3768773, 0.6191423", \
          "0.04862686, 0.05507994, 0.06060996, 0.06985152, 0.08604928, 0.1103501, 0.1563346, 0.2398953, 0.3829769, 0.6233274", \
          "0.05739408, 0.06420352, 0.07018789, 0.08026398, 0.09705859, 0.1206157, 0.1650831, 0.2475611, 0.3903677, 0.6297045" \
        );
      }
    }
  }
  pin (A) {
    direction : input;
    capacitance : 0.00295299;
    rise_capacitance : 0.00295299;
    fall_capacitance : 0.002952983;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0020016, 0.0020681, 0.0021572, 0.0022198, 0.0022795, 0.0023271, 0.0023729, 0.0024177, 0.0024606, 0.0025033");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.001969, 0.0020309, 0.0021077, 0.0021634, 0.002221, 0.0022716, 0.0023269, 0.0023889, 0.0024571, 0.0025339");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0023112, 0.0025394, 0.0031638, 0.0038591, 0.0045656, 0.0046152, 0.0045419, 0.0044691, 0.0043987, 0.004328");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0022749, 0.0024721, 0.0030601, 0.0037376, 0.0044914, 0.0046203, 0.0045341, 0.0044333, 0.0043212, 0.0041941");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0062945, 0.0057858, 0.0046263, 0.0034267, 0.0022172, 0.0020235, 0.0020181, 0.0020153, 0.0020138, 0.002013");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0064303, 0.0059797, 0.0049056, 0.0037499, 0.0024749, 0.0021547, 0.0021451, 0.0021413, 0.0021388, 0.0021373");
      }
    }
  }
}

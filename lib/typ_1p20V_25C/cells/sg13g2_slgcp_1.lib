/* written by unwound-rc characterise: sg13g2_slgcp_1 at typ_1p20V_25C */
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
      cell_rise (delay_template_12x13) {
        index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.015, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.07191221, 0.07774748, 0.08287812, 0.0921356, 0.108986, 0.1170614, 0.1250251, 0.1407709, 0.1841118, 0.2553722, 0.3744266, 0.5727021, 0.9030454", \
          "0.09928968, 0.1050814, 0.1101722, 0.1193722, 0.13618, 0.1442544, 0.1522228, 0.1679844, 0.2113877, 0.2826972, 0.4018079, 0.6001151, 0.9305069", \
          "0.1113665, 0.1173512, 0.1225232, 0.1317812, 0.1486119, 0.1566908, 0.1646594, 0.1804239, 0.2238442, 0.2951809, 0.4143005, 0.6126112, 0.9429503", \
          "0.1219392, 0.1281165, 0.1334485, 0.1429343, 0.1599674, 0.1680656, 0.1760446, 0.1918132, 0.2352295, 0.3065716, 0.425713, 0.6240429, 0.9544132", \
          "0.1401239, 0.1467172, 0.1523239, 0.16214, 0.1795015, 0.1877148, 0.1957871, 0.2116982, 0.255183, 0.3264972, 0.4456225, 0.6439727, 0.97439", \
          "0.1553611, 0.162385, 0.1682845, 0.1784611, 0.1961379, 0.2044174, 0.2125252, 0.2284624, 0.2721491, 0.3435185, 0.4626074, 0.6609444, 0.9913587", \
          "0.1801569, 0.188029, 0.1945389, 0.205504, 0.2239109, 0.2323581, 0.2405643, 0.2565896, 0.300264, 0.3718268, 0.4910288, 0.6892842, 1.019617", \
          "0.2001751, 0.2088203, 0.2159271, 0.227721, 0.246966, 0.2556211, 0.2639616, 0.2801198, 0.3238322, 0.3953191, 0.5146854, 0.712951, 1.043261", \
          "0.2324516, 0.2423673, 0.2505342, 0.2639313, 0.2850279, 0.2941975, 0.3028923, 0.3194592, 0.3634417, 0.4348399, 0.5540421, 0.752575, 1.082833", \
          "0.2590287, 0.2699293, 0.2789652, 0.2937819, 0.3167504, 0.3265144, 0.3356466, 0.3527726, 0.3972873, 0.4687644, 0.587882, 0.7862813, 1.116726", \
          "0.3028595, 0.3152172, 0.3255895, 0.3427109, 0.3690737, 0.3800616, 0.3901677, 0.4086664, 0.4548165, 0.5269247, 0.646298, 0.8446588, 1.175057", \
          "0.3388408, 0.352268, 0.3636467, 0.3825794, 0.4118289, 0.4239561, 0.4350338, 0.4550372, 0.5033098, 0.5764702, 0.6965394, 0.8953538, 1.225786" \
        );
      }
      rise_transition (delay_template_12x13) {
        index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.015, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.01855316, 0.02376205, 0.028924, 0.03932486, 0.06060141, 0.071426, 0.08233445, 0.1043285, 0.1662116, 0.2691796, 0.441979, 0.7300362, 1.209899", \
          "0.0187688, 0.02393585, 0.02906794, 0.03942617, 0.06065882, 0.07146646, 0.08236785, 0.1043469, 0.1662228, 0.2692007, 0.4419124, 0.730048, 1.209775", \
          "0.01991967, 0.0248836, 0.02984391, 0.03995585, 0.06090722, 0.07164542, 0.08250838, 0.1044246, 0.1662424, 0.2691872, 0.4419831, 0.7296687, 1.209805", \
          "0.02104455, 0.02602691, 0.03098496, 0.04095308, 0.0615987, 0.07220906, 0.08295434, 0.1047011, 0.166304, 0.2692136, 0.4419332, 0.7300402, 1.209955", \
          "0.02336126, 0.02826317, 0.03307499, 0.04281695, 0.06312745, 0.07359056, 0.08416804, 0.1056691, 0.1668289, 0.2693437, 0.4419758, 0.7299488, 1.209963", \
          "0.02570263, 0.0305676, 0.03527163, 0.04473676, 0.0645269, 0.07480355, 0.08529039, 0.1066468, 0.1674414, 0.2697621, 0.4420848, 0.7300431, 1.209976", \
          "0.03023158, 0.03517371, 0.03977099, 0.04879898, 0.06761431, 0.07748621, 0.08759665, 0.1084111, 0.1686125, 0.2704798, 0.4426541, 0.7300636, 1.209792", \
          "0.03439252, 0.03954866, 0.04417592, 0.05296602, 0.07096771, 0.08043532, 0.09020262, 0.1104291, 0.1696658, 0.2711564, 0.4431256, 0.7306433, 1.209781", \
          "0.04163594, 0.04733809, 0.05225944, 0.06105633, 0.07801854, 0.08684807, 0.09598861, 0.1150904, 0.1723038, 0.2724574, 0.4438557, 0.7312917, 1.210379", \
          "0.04780462, 0.0540174, 0.0593247, 0.06848191, 0.0850755, 0.09346906, 0.102144, 0.1203365, 0.1756081, 0.2741584, 0.4448274, 0.7319108, 1.210941", \
          "0.05820256, 0.06518624, 0.07121441, 0.08136299, 0.09832453, 0.1063751, 0.1145067, 0.1314245, 0.1834606, 0.2788965, 0.4474531, 0.7335147, 1.212392", \
          "0.06712218, 0.07463612, 0.0812282, 0.09235499, 0.1102965, 0.1184034, 0.1263818, 0.142608, 0.192258, 0.2848168, 0.4512879, 0.7359381, 1.213724" \
        );
      }
      cell_fall (delay_template_12x13) {
        index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.015, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.06005655, 0.06505948, 0.0693936, 0.07707342, 0.09080684, 0.09733452, 0.1037517, 0.1163947, 0.1522591, 0.2115162, 0.3058886, 0.4634065, 0.7261921", \
          "0.09281645, 0.09774807, 0.1020434, 0.1097054, 0.1234855, 0.1300427, 0.1364886, 0.1491812, 0.1851792, 0.2444564, 0.3388784, 0.4964417, 0.7592882", \
          "0.1071116, 0.1122621, 0.1166899, 0.1244571, 0.1383065, 0.1448798, 0.1513361, 0.1640426, 0.2001519, 0.2593402, 0.3537752, 0.5113563, 0.7741743", \
          "0.1192401, 0.1246219, 0.1291977, 0.1371989, 0.1513164, 0.157937, 0.1644155, 0.1771427, 0.2133377, 0.2724005, 0.366833, 0.5244209, 0.7872591", \
          "0.13947, 0.1453105, 0.1501877, 0.1585555, 0.173007, 0.1797442, 0.1863207, 0.1992146, 0.2357509, 0.2944986, 0.3888831, 0.546451, 0.8092886", \
          "0.1560864, 0.1623651, 0.1675409, 0.1762847, 0.1910856, 0.1979043, 0.2045303, 0.2174852, 0.2544327, 0.3130683, 0.4073611, 0.5648871, 0.8276571", \
          "0.1828562, 0.1899232, 0.1956664, 0.2051603, 0.2207076, 0.2277142, 0.2344623, 0.2475959, 0.2851483, 0.343566, 0.4378464, 0.5952592, 0.8579947", \
          "0.2042797, 0.2120185, 0.2182742, 0.2284849, 0.2448075, 0.2520249, 0.2589182, 0.2722951, 0.3104436, 0.3684787, 0.4626272, 0.620077, 0.8827767", \
          "0.2380477, 0.2468632, 0.2539913, 0.2654974, 0.28336, 0.2910407, 0.2982688, 0.3122903, 0.3515647, 0.408791, 0.5025955, 0.6599526, 0.9226352", \
          "0.2646874, 0.2743417, 0.2821855, 0.2948195, 0.3141445, 0.3223075, 0.3299049, 0.3447133, 0.3849998, 0.441466, 0.5349659, 0.6921176, 0.9548365", \
          "0.3061844, 0.3171154, 0.3260887, 0.3405976, 0.3625579, 0.3716586, 0.3800491, 0.3965473, 0.438525, 0.4937891, 0.5867602, 0.7436885, 1.006869", \
          "0.3384879, 0.3503884, 0.3602431, 0.376285, 0.4005355, 0.4105114, 0.4197183, 0.4377548, 0.48115, 0.535601, 0.6294643, 0.7878664, 1.051148" \
        );
      }
      fall_transition (delay_template_12x13) {
        index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.015, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.01514941, 0.01915653, 0.02307397, 0.03089715, 0.04676249, 0.05492142, 0.06329103, 0.08073998, 0.1282963, 0.2038912, 0.3301469, 0.5431443, 0.8993938", \
          "0.01555784, 0.01952417, 0.0234026, 0.03115101, 0.04691325, 0.05504661, 0.06340511, 0.08084722, 0.1283083, 0.2038775, 0.330088, 0.5431488, 0.8993934", \
          "0.01711648, 0.02084493, 0.0245182, 0.03196733, 0.04737312, 0.05542404, 0.06373438, 0.08113187, 0.128361, 0.2038604, 0.3299798, 0.5431302, 0.8993733", \
          "0.01862501, 0.02230616, 0.02592822, 0.03324828, 0.04833569, 0.05626882, 0.06448769, 0.081737, 0.128503, 0.2038598, 0.3298661, 0.5431387, 0.8993775", \
          "0.02152745, 0.02508957, 0.02854929, 0.03555134, 0.05026412, 0.05811188, 0.0662639, 0.08328864, 0.1292734, 0.2041056, 0.3296408, 0.5431899, 0.8994209", \
          "0.02421641, 0.02773404, 0.03108546, 0.03781909, 0.05204595, 0.0597523, 0.06784604, 0.08488726, 0.1302095, 0.2046767, 0.3299412, 0.54325, 0.8994361", \
          "0.02901425, 0.03258053, 0.0358403, 0.0422144, 0.05567601, 0.06315756, 0.07112087, 0.0879052, 0.1320161, 0.2057965, 0.3308378, 0.5438665, 0.8995436", \
          "0.03317842, 0.03688542, 0.04015892, 0.04635449, 0.05930816, 0.06663617, 0.07451613, 0.09092526, 0.1336756, 0.2066549, 0.331655, 0.5445104, 0.8999944", \
          "0.04023189, 0.04429092, 0.04772928, 0.05388855, 0.06643506, 0.0736575, 0.08147683, 0.09683187, 0.1369449, 0.2081122, 0.3328427, 0.5456876, 0.9009477", \
          "0.04622752, 0.05061254, 0.05427851, 0.06061151, 0.0733105, 0.08065097, 0.08841685, 0.1024714, 0.1401576, 0.2094806, 0.333986, 0.5466821, 0.9018132", \
          "0.05642436, 0.06134282, 0.06545972, 0.07234492, 0.08617377, 0.09409027, 0.1013048, 0.1127582, 0.1463379, 0.2133317, 0.337018, 0.5485473, 0.9035431", \
          "0.0652498, 0.07056942, 0.07507838, 0.08255454, 0.09784858, 0.106238, 0.112481, 0.1218608, 0.152425, 0.2191068, 0.3409267, 0.5512168, 0.9052634" \
        );
      }
    }
  }
  pin (CLK) {
    direction : input;
    clock : true;
    clock_gate_clock_pin : true;
    capacitance : 0.006176416;
    rise_capacitance : 0.006176416;
    fall_capacitance : 0.005755199;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0041199, 0.0042029, 0.0043315, 0.0044493, 0.0045981, 0.0047618, 0.0049594, 0.0051025, 0.0052046, 0.0052999");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0042766, 0.004397, 0.0045215, 0.0045927, 0.0046509, 0.0046931, 0.0047323, 0.0047701, 0.0048067, 0.0048443");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0046315, 0.0050589, 0.0060925, 0.0070959, 0.0085255, 0.0092256, 0.00935, 0.0091269, 0.0089592, 0.0088014");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.004543, 0.0046459, 0.0049531, 0.0054514, 0.0062305, 0.0067332, 0.0080126, 0.0081238, 0.0080939, 0.0080479");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.013635, 0.012787, 0.010914, 0.0091152, 0.0065984, 0.0051385, 0.0044572, 0.0044333, 0.004429, 0.0044265");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.01127, 0.010815, 0.010043, 0.0091173, 0.0078038, 0.0069456, 0.0049295, 0.0046699, 0.004625, 0.004602");
      }
    }
  }
  pin (GATE) {
    direction : input;
    clock_gate_enable_pin : true;
    capacitance : 0.002798543;
    rise_capacitance : 0.002798543;
    fall_capacitance : 0.002798509;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0016852, 0.0017708, 0.0019089, 0.0020127, 0.0021013, 0.0021645, 0.0022224, 0.0022779, 0.0023322, 0.0023898");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0017236, 0.0018085, 0.0018989, 0.0019515, 0.0019981, 0.0020347, 0.0020712, 0.0021086, 0.0021472, 0.0021896");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.002092, 0.0023067, 0.002776, 0.0034918, 0.0044172, 0.0044179, 0.0043265, 0.0042368, 0.0041479, 0.0040528");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0017809, 0.0018549, 0.0021094, 0.0025694, 0.0034578, 0.0043369, 0.0044669, 0.0044199, 0.0043624, 0.0042959");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0066418, 0.0061058, 0.0050564, 0.0037233, 0.0021132, 0.0019539, 0.0019453, 0.0019409, 0.0019385, 0.0019371");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0070126, 0.0066893, 0.0060813, 0.0052595, 0.0038098, 0.002399, 0.0021125, 0.0020894, 0.0020788, 0.0020725");
      }
    }
  }
  pin (SCE) {
    direction : input;
    clock_gate_test_pin : true;
    capacitance : 0.002747286;
    rise_capacitance : 0.002690066;
    fall_capacitance : 0.002747286;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0019107, 0.0019502, 0.002005, 0.0020509, 0.0020979, 0.0021367, 0.0021754, 0.0022134, 0.0022499, 0.0022865");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0018246, 0.0018583, 0.0019055, 0.0019536, 0.002031, 0.002133, 0.0022645, 0.002352, 0.0023889, 0.0024148");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0020129, 0.0021122, 0.0024017, 0.0028595, 0.0036272, 0.0039217, 0.0039067, 0.0038683, 0.0038243, 0.0037774");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0020457, 0.0022225, 0.0026825, 0.0030536, 0.0035325, 0.0040405, 0.0039927, 0.0038559, 0.0037966, 0.0037544");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.005654, 0.0054063, 0.0048353, 0.0040341, 0.0027655, 0.0022272, 0.0021538, 0.0021175, 0.0020944, 0.0020761");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0061064, 0.005757, 0.004949, 0.004272, 0.0033601, 0.0023427, 0.0020853, 0.0020715, 0.0020677, 0.0020654");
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

/* written by unwound-rc characterise: sg13g2_slgcp_1 at slow_1p08V_125C */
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
      cell_rise (delay_template_11x12) {
        index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.1127867, 0.1219065, 0.1299203, 0.1443754, 0.1706934, 0.1957661, 0.2203959, 0.288273, 0.3998904, 0.5864339, 0.8971296, 1.414827", \
          "0.1435646, 0.1526477, 0.1606246, 0.1750234, 0.2012972, 0.2263726, 0.2510201, 0.3189338, 0.4306118, 0.617167, 0.9278932, 1.445563", \
          "0.1722188, 0.1812735, 0.1892274, 0.2035972, 0.229858, 0.2549454, 0.2796032, 0.3475865, 0.4593022, 0.6458927, 0.9566848, 1.474413", \
          "0.198185, 0.2076423, 0.2158466, 0.2304148, 0.2567591, 0.2818557, 0.3065244, 0.3745122, 0.4862704, 0.6729354, 0.9837125, 1.501459", \
          "0.2207771, 0.2306581, 0.2391367, 0.2541257, 0.2809465, 0.3061742, 0.3308569, 0.3988309, 0.5105727, 0.6972481, 1.008035, 1.525796", \
          "0.2591818, 0.2699529, 0.279029, 0.2947508, 0.3222068, 0.3477713, 0.3726863, 0.4409528, 0.5526405, 0.7392622, 1.050028, 1.567794", \
          "0.2910947, 0.3027832, 0.3124951, 0.3290194, 0.3572082, 0.3830352, 0.4080355, 0.4764106, 0.5883986, 0.7749272, 1.085612, 1.6033", \
          "0.3425198, 0.3559881, 0.3670052, 0.3852737, 0.4151747, 0.4416871, 0.4669511, 0.535408, 0.6473954, 0.8343318, 1.144872, 1.662443", \
          "0.383816, 0.3988734, 0.4111345, 0.4311906, 0.463044, 0.4904309, 0.5160924, 0.5847767, 0.6966618, 0.883534, 1.194327, 1.711791", \
          "0.4502663, 0.4678963, 0.4822957, 0.5056519, 0.5416129, 0.5711566, 0.5979407, 0.6675933, 0.7794888, 0.9661191, 1.27692, 1.794566", \
          "0.5049305, 0.5245304, 0.54064, 0.5667942, 0.6066535, 0.6385924, 0.6668097, 0.7380196, 0.8503059, 1.036914, 1.347553, 1.865372" \
        );
      }
      rise_transition (delay_template_11x12) {
        index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.02939561, 0.03743089, 0.04539576, 0.06144547, 0.09429778, 0.1278678, 0.1618651, 0.2575278, 0.4167134, 0.6836948, 1.128559, 1.8697", \
          "0.02940124, 0.03744207, 0.04541301, 0.06147253, 0.09431901, 0.1278925, 0.1618762, 0.2575496, 0.4167733, 0.6836599, 1.12858, 1.870047", \
          "0.02983392, 0.03778017, 0.04568886, 0.06165843, 0.09442198, 0.1279483, 0.1619189, 0.2575403, 0.4167568, 0.6835304, 1.12853, 1.869798", \
          "0.0322048, 0.0398507, 0.04744412, 0.0629245, 0.09504903, 0.1282837, 0.1621082, 0.2576183, 0.4167931, 0.6836883, 1.128535, 1.870089", \
          "0.03452033, 0.04212922, 0.04967184, 0.06498426, 0.09656941, 0.1293411, 0.1628292, 0.2578085, 0.416734, 0.6837415, 1.128554, 1.870062", \
          "0.03936073, 0.04681764, 0.0541082, 0.06884033, 0.09963098, 0.1318782, 0.1648699, 0.2590055, 0.4173247, 0.6837495, 1.128559, 1.870129", \
          "0.04425319, 0.0516604, 0.0587608, 0.07297466, 0.1027418, 0.1342104, 0.1668051, 0.2602895, 0.4180785, 0.6842124, 1.128608, 1.870117", \
          "0.05362131, 0.06125264, 0.06823397, 0.08173158, 0.1096513, 0.1395458, 0.1709426, 0.2627549, 0.4195875, 0.6853127, 1.129396, 1.870225", \
          "0.06214024, 0.07024331, 0.07737931, 0.09061388, 0.1171571, 0.1455722, 0.175763, 0.2654664, 0.4211731, 0.6864148, 1.129963, 1.870774", \
          "0.07678925, 0.08598441, 0.09378955, 0.1074064, 0.1325841, 0.1587723, 0.1868107, 0.2722044, 0.4245562, 0.6883222, 1.131633, 1.871616", \
          "0.08911072, 0.09927704, 0.1078389, 0.1223383, 0.1474512, 0.1723442, 0.1987572, 0.2802406, 0.4290413, 0.6906054, 1.133255, 1.873208" \
        );
      }
      cell_fall (delay_template_11x12) {
        index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.09047648, 0.09843361, 0.1053868, 0.1178258, 0.1403574, 0.1617924, 0.1828536, 0.243032, 0.3412012, 0.4990179, 0.762578, 1.202163", \
          "0.1250105, 0.1328669, 0.1397595, 0.1521598, 0.1747287, 0.1962204, 0.2173307, 0.2776125, 0.3758126, 0.5336717, 0.7972646, 1.236852", \
          "0.1589187, 0.1667803, 0.1736794, 0.1860996, 0.2087194, 0.2302587, 0.2514232, 0.3118789, 0.4100289, 0.5679474, 0.831576, 1.271202", \
          "0.1879993, 0.1963439, 0.2035344, 0.2162916, 0.2390856, 0.2606564, 0.281853, 0.3425013, 0.4404209, 0.5983674, 0.8619861, 1.301674", \
          "0.2125015, 0.2213168, 0.2288087, 0.2419218, 0.265168, 0.2869785, 0.3082396, 0.3690173, 0.4666315, 0.624567, 0.8882289, 1.327866", \
          "0.2529921, 0.2627391, 0.2708475, 0.2847117, 0.3086081, 0.3306522, 0.3521821, 0.413793, 0.5107222, 0.668533, 0.9321352, 1.371771", \
          "0.2860262, 0.2966596, 0.3053828, 0.3200277, 0.3446498, 0.3669592, 0.388672, 0.4509585, 0.5477319, 0.7053516, 0.9687963, 1.408401", \
          "0.3386856, 0.3509053, 0.3607862, 0.376993, 0.4032005, 0.426173, 0.4484303, 0.5119626, 0.6077919, 0.7653901, 1.028714, 1.468152", \
          "0.3804335, 0.3940043, 0.4049197, 0.422608, 0.4504759, 0.4742345, 0.49726, 0.5618391, 0.6566812, 0.8139135, 1.077294, 1.516557", \
          "0.4454849, 0.4612239, 0.4738881, 0.4942149, 0.5253416, 0.5510233, 0.5759656, 0.641975, 0.7350904, 0.8916858, 1.154707, 1.594129", \
          "0.496063, 0.5135013, 0.5275911, 0.5501748, 0.5843218, 0.6122774, 0.6393015, 0.7059878, 0.7978128, 0.9538603, 1.216487, 1.65584" \
        );
      }
      fall_transition (delay_template_11x12) {
        index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.02415704, 0.03073103, 0.03720443, 0.0502029, 0.07666679, 0.1043964, 0.1336907, 0.2119392, 0.3374087, 0.5466438, 0.9007308, 1.491601", \
          "0.02424755, 0.03085432, 0.03733281, 0.05030836, 0.07672453, 0.1044385, 0.1337297, 0.2119428, 0.3374146, 0.5466025, 0.9006819, 1.491637", \
          "0.02520663, 0.03157617, 0.03791893, 0.05072196, 0.07696658, 0.1046428, 0.1339265, 0.21195, 0.3373834, 0.5464728, 0.9007004, 1.491644", \
          "0.02835486, 0.03443465, 0.04043167, 0.0526212, 0.07811551, 0.1054531, 0.1345499, 0.2120421, 0.337326, 0.5462783, 0.9007677, 1.491646", \
          "0.03139056, 0.03727552, 0.04311374, 0.05504164, 0.08002492, 0.1070119, 0.1358304, 0.2124319, 0.3373122, 0.5463214, 0.9007583, 1.491658", \
          "0.03720706, 0.04286739, 0.0483913, 0.05964475, 0.08368771, 0.1104312, 0.1388959, 0.213951, 0.338007, 0.546587, 0.9008908, 1.491743", \
          "0.04261936, 0.04820979, 0.05353787, 0.06427055, 0.08740135, 0.1138017, 0.1420186, 0.2158759, 0.339107, 0.547433, 0.901035, 1.491739", \
          "0.05228471, 0.05800488, 0.06320336, 0.07329543, 0.09514292, 0.1210686, 0.1482566, 0.2192726, 0.3410514, 0.5490458, 0.9023335, 1.492075", \
          "0.06069476, 0.06671903, 0.07198581, 0.08182272, 0.1030773, 0.1287636, 0.1544282, 0.2225775, 0.3423914, 0.5506545, 0.9035422, 1.493055", \
          "0.07496824, 0.08170452, 0.08734686, 0.09727615, 0.1189867, 0.144198, 0.1661923, 0.2291039, 0.3447599, 0.5530157, 0.9059201, 1.494889", \
          "0.08707362, 0.09448816, 0.1005911, 0.1109604, 0.1345578, 0.1583352, 0.1769823, 0.2353879, 0.3485487, 0.5557173, 0.9077772, 1.496755" \
        );
      }
    }
  }
  pin (CLK) {
    direction : input;
    clock : true;
    clock_gate_clock_pin : true;
    capacitance : 0.005852564;
    rise_capacitance : 0.005852564;
    fall_capacitance : 0.005438527;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0039064, 0.0039674, 0.0040614, 0.0041487, 0.004253, 0.0043593, 0.004495, 0.0046631, 0.0048011, 0.004897");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0039823, 0.0040848, 0.0042008, 0.0042705, 0.0043265, 0.0043659, 0.0044021, 0.0044367, 0.0044703, 0.0045044");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0041427, 0.0043832, 0.0050267, 0.005837, 0.0068743, 0.0080042, 0.0086625, 0.0088795, 0.0086723, 0.0085146");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0041796, 0.0042398, 0.004418, 0.0047074, 0.0052639, 0.0059166, 0.0063858, 0.0075538, 0.007679, 0.0076578");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.013282, 0.012769, 0.011569, 0.010135, 0.0083189, 0.006358, 0.0050306, 0.0042841, 0.0042491, 0.0042453");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.010967, 0.010621, 0.010063, 0.0094556, 0.0084817, 0.0074058, 0.0066145, 0.0047791, 0.0045112, 0.0044608");
      }
    }
  }
  pin (GATE) {
    direction : input;
    clock_gate_enable_pin : true;
    capacitance : 0.002654615;
    rise_capacitance : 0.002654615;
    fall_capacitance : 0.002654532;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0016044, 0.0016648, 0.0017685, 0.001857, 0.0019376, 0.0019932, 0.0020423, 0.0020875, 0.0021298, 0.0021725");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0016116, 0.0016792, 0.0017634, 0.0018141, 0.0018573, 0.0018906, 0.0019238, 0.0019581, 0.0019935, 0.0020326");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0018565, 0.0019855, 0.0022498, 0.0026362, 0.0033562, 0.0041152, 0.0041943, 0.0041241, 0.004056, 0.0039863");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0016404, 0.0016885, 0.0018175, 0.0020648, 0.0025707, 0.003293, 0.0041129, 0.0042334, 0.0041867, 0.0041273");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0064773, 0.0061326, 0.005477, 0.0046764, 0.0033946, 0.0021165, 0.0018751, 0.0018671, 0.0018634, 0.0018613");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0067834, 0.006542, 0.006138, 0.0056398, 0.0047724, 0.0036051, 0.0022915, 0.0020253, 0.0020067, 0.0019981");
      }
    }
  }
  pin (SCE) {
    direction : input;
    clock_gate_test_pin : true;
    capacitance : 0.002594977;
    rise_capacitance : 0.002544107;
    fall_capacitance : 0.002594977;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0018108, 0.0018428, 0.0018839, 0.0019195, 0.0019578, 0.0019893, 0.0020206, 0.0020519, 0.0020822, 0.0021127");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0017221, 0.0017452, 0.0017776, 0.0018071, 0.0018496, 0.0019038, 0.0019851, 0.002096, 0.002187, 0.0022321");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0018416, 0.0018876, 0.0020363, 0.0022816, 0.0027432, 0.0033238, 0.0036732, 0.0036768, 0.0036544, 0.0036226");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0018405, 0.0019345, 0.0022178, 0.0025803, 0.0029216, 0.0033042, 0.0038143, 0.0038183, 0.0036758, 0.0036026");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0054306, 0.0052817, 0.0049564, 0.0044998, 0.0037125, 0.0027644, 0.0021639, 0.002083, 0.0020441, 0.0020199");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0059092, 0.00571, 0.0052043, 0.0045865, 0.0039683, 0.0032588, 0.0022898, 0.0020064, 0.0019918, 0.0019885");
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

/* written by unwound-rc characterise: sg13g2_dllrq_1 at typ_1p20V_25C */
cell (sg13g2_dllrq_1) {
  area : 29.0304;
  pin (Q) {
    direction : output;
    function : "IQ";
    max_capacitance : 0.3;
    timing () {
      related_pin : "D";
      timing_sense : positive_unate;
      timing_type : combinational;
      cell_rise (delay_template_9x10) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.1797276, 0.1914095, 0.2009986, 0.2181776, 0.2502256, 0.29371, 0.3650263, 0.4841342, 0.6824251, 1.012801", \
          "0.2108748, 0.2225569, 0.2321458, 0.2493245, 0.2813752, 0.3248546, 0.3961705, 0.5152865, 0.7135974, 1.043985", \
          "0.2329046, 0.2445869, 0.2541754, 0.2713537, 0.3034017, 0.3468863, 0.4182105, 0.5373178, 0.7355942, 1.066017", \
          "0.2646926, 0.2763763, 0.2859655, 0.3031449, 0.335193, 0.3786736, 0.4500048, 0.569079, 0.7674203, 1.097771", \
          "0.3093892, 0.3210756, 0.3306655, 0.3478444, 0.3798928, 0.4233757, 0.4947055, 0.6137781, 0.8120999, 1.142479", \
          "0.3433101, 0.3550015, 0.3645928, 0.3817719, 0.4138211, 0.4573015, 0.5286312, 0.6477442, 0.8460054, 1.17636", \
          "0.3716709, 0.38337, 0.3929625, 0.4101426, 0.4421922, 0.485668, 0.557015, 0.6761145, 0.8744396, 1.204731", \
          "0.418674, 0.4303964, 0.4399983, 0.4571862, 0.4892401, 0.5327223, 0.6040697, 0.7231784, 0.9214555, 1.251911", \
          "0.4576833, 0.4694377, 0.4790513, 0.496248, 0.5283107, 0.5717983, 0.6431363, 0.7622747, 0.9605601, 1.291002" \
        );
      }
      rise_transition (delay_template_9x10) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.0205633, 0.03061643, 0.04068465, 0.06144019, 0.1045674, 0.1660533, 0.2688391, 0.4415295, 0.7293069, 1.209159", \
          "0.0205633, 0.03061603, 0.04068394, 0.06143993, 0.1045584, 0.1660518, 0.2688412, 0.4414225, 0.729304, 1.209453", \
          "0.02056554, 0.03061823, 0.0406885, 0.0614497, 0.1045677, 0.1660675, 0.2688186, 0.4414615, 0.7293624, 1.209458", \
          "0.02057347, 0.03062488, 0.04069407, 0.0614549, 0.1045772, 0.1660595, 0.2687972, 0.4414711, 0.7293152, 1.209161", \
          "0.02059041, 0.03063718, 0.04070491, 0.06146275, 0.1045619, 0.1660606, 0.2688287, 0.4413908, 0.7291396, 1.209071", \
          "0.02062082, 0.03066101, 0.04072066, 0.06147238, 0.1045859, 0.1660856, 0.2688304, 0.4412962, 0.7293323, 1.209433", \
          "0.02066382, 0.03069559, 0.04075238, 0.06148799, 0.1045868, 0.166085, 0.2687629, 0.441529, 0.7294691, 1.209407", \
          "0.02078433, 0.03079063, 0.04082962, 0.06154509, 0.1046292, 0.1661043, 0.2688077, 0.4415329, 0.7294487, 1.209175", \
          "0.02092813, 0.03090577, 0.04092276, 0.06161581, 0.1046664, 0.1661176, 0.268863, 0.4414902, 0.7293732, 1.209456" \
        );
      }
      cell_fall (delay_template_9x10) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.157987, 0.1677381, 0.175648, 0.189594, 0.2152271, 0.2498251, 0.3065586, 0.4013507, 0.5591763, 0.8221229", \
          "0.1885015, 0.1982526, 0.2061624, 0.2201081, 0.2457415, 0.2803357, 0.3370777, 0.4318638, 0.5896806, 0.8526352", \
          "0.2098579, 0.2196089, 0.2275186, 0.2414642, 0.2670988, 0.3016969, 0.3584363, 0.4532322, 0.6110548, 0.8739961", \
          "0.2393132, 0.2490667, 0.2569775, 0.2709251, 0.2965602, 0.3311621, 0.3879029, 0.4826898, 0.6405167, 0.9035297", \
          "0.278606, 0.2883623, 0.2962745, 0.3102241, 0.3358648, 0.3704687, 0.427213, 0.5219947, 0.6798144, 0.9427789", \
          "0.3067959, 0.3165575, 0.3244727, 0.3384266, 0.3640723, 0.3986771, 0.4554273, 0.5502266, 0.7080524, 0.970997", \
          "0.3292644, 0.339034, 0.3469534, 0.3609135, 0.3865659, 0.4211773, 0.4779303, 0.5727134, 0.7305345, 0.9935586", \
          "0.3642609, 0.3740524, 0.3819833, 0.395958, 0.4216251, 0.45624, 0.5130037, 0.6077938, 0.7656505, 1.028605", \
          "0.3911519, 0.4009691, 0.4089149, 0.4229065, 0.4485898, 0.4832159, 0.5399807, 0.6347779, 0.7926146, 1.055593" \
        );
      }
      fall_transition (delay_template_9x10) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.01590748, 0.02370947, 0.03132934, 0.04678148, 0.07866254, 0.1241862, 0.2004026, 0.3285485, 0.5423027, 0.8985452", \
          "0.01590802, 0.02370989, 0.03132988, 0.0467818, 0.07865973, 0.1241927, 0.2004005, 0.3285312, 0.5422786, 0.8985456", \
          "0.0159137, 0.02371486, 0.03133352, 0.04678319, 0.07866105, 0.1241889, 0.2004007, 0.3285396, 0.5422653, 0.8985516", \
          "0.01592906, 0.02372751, 0.03134616, 0.04679079, 0.078669, 0.1241875, 0.2004012, 0.3285305, 0.5422729, 0.8985657", \
          "0.01595812, 0.02375351, 0.0313663, 0.04680688, 0.078675, 0.1241909, 0.2003894, 0.3285271, 0.5422539, 0.8985427", \
          "0.01599885, 0.02378868, 0.03139625, 0.04682747, 0.07868645, 0.124204, 0.2004131, 0.3285495, 0.5422567, 0.898509", \
          "0.01604821, 0.02383093, 0.0314308, 0.04685187, 0.07869945, 0.1242075, 0.200399, 0.3285477, 0.5422775, 0.8985444", \
          "0.01616478, 0.02393007, 0.03151496, 0.04691075, 0.07872949, 0.1242263, 0.2004054, 0.3285372, 0.5422799, 0.8985004", \
          "0.01629267, 0.02403954, 0.03160777, 0.04697662, 0.07876678, 0.1242395, 0.2004272, 0.3285391, 0.5422636, 0.8984984" \
        );
      }
    }
    timing () {
      related_pin : "GATE_N";
      timing_sense : non_unate;
      timing_type : falling_edge;
      cell_rise (delay_template_11x9) {
        index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.1974847, 0.2189983, 0.2362112, 0.2682714, 0.3117483, 0.3830799, 0.5021697, 0.7004548, 1.030863", \
          "0.2297906, 0.2513046, 0.2685169, 0.3005772, 0.3440576, 0.4153841, 0.534469, 0.7327654, 1.063119", \
          "0.2548473, 0.2763614, 0.2935735, 0.3256332, 0.3691058, 0.4404322, 0.5595146, 0.7578526, 1.088187", \
          "0.2740707, 0.2955854, 0.3127992, 0.3448577, 0.3883294, 0.4596674, 0.5787394, 0.7770676, 1.107459", \
          "0.290027, 0.3115405, 0.3287521, 0.3608117, 0.404289, 0.4756209, 0.5947114, 0.7929912, 1.123418", \
          "0.3161154, 0.3376319, 0.3548459, 0.3869067, 0.4303792, 0.5017116, 0.6208149, 0.8191245, 1.149486", \
          "0.3374783, 0.3589966, 0.3762116, 0.4082703, 0.4517525, 0.5230713, 0.6421586, 0.8404796, 1.170866", \
          "0.3722462, 0.3937675, 0.4109824, 0.4430439, 0.4865246, 0.5578379, 0.676935, 0.8752022, 1.205585", \
          "0.4007554, 0.4222798, 0.4394956, 0.4715573, 0.5150397, 0.5863527, 0.7054558, 0.9037551, 1.234092", \
          "0.4473589, 0.4688863, 0.4861048, 0.5181675, 0.5616492, 0.6329753, 0.7520763, 0.9503618, 1.280779", \
          "0.4857913, 0.5073236, 0.5245401, 0.5566007, 0.6000796, 0.671409, 0.7904952, 0.9888017, 1.319168" \
        );
      }
      rise_transition (delay_template_11x9) {
        index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.02087995, 0.0409218, 0.06156284, 0.104609, 0.1660897, 0.2687609, 0.4415252, 0.7293768, 1.208949", \
          "0.02087963, 0.0409206, 0.06156601, 0.1046135, 0.1660559, 0.2687952, 0.4415108, 0.7293465, 1.209316", \
          "0.02087934, 0.040919, 0.06156957, 0.1046134, 0.166086, 0.2688373, 0.4414396, 0.7292961, 1.209257", \
          "0.02087912, 0.04092013, 0.06156165, 0.1046133, 0.166085, 0.2687628, 0.4414369, 0.7291235, 1.208826", \
          "0.02088088, 0.04091814, 0.06156674, 0.1046123, 0.1660731, 0.2687697, 0.4413145, 0.7295299, 1.208733", \
          "0.02088194, 0.04092279, 0.061567, 0.1045959, 0.1660851, 0.2687963, 0.4414547, 0.7294906, 1.20957", \
          "0.0208841, 0.0409204, 0.06157068, 0.1046125, 0.1660549, 0.2687501, 0.4415089, 0.729472, 1.209582", \
          "0.02088867, 0.04092609, 0.06157084, 0.1046171, 0.1660615, 0.2688448, 0.4414848, 0.7295496, 1.209536", \
          "0.02089252, 0.04092663, 0.06157131, 0.1046191, 0.1660769, 0.2688443, 0.441314, 0.7294985, 1.209542", \
          "0.02089663, 0.04093145, 0.06157172, 0.1046132, 0.1660841, 0.2687634, 0.4414605, 0.7295737, 1.20897", \
          "0.02089783, 0.04093564, 0.06157813, 0.1046023, 0.1660974, 0.2687918, 0.4415196, 0.7292233, 1.20954" \
        );
      }
      cell_fall (delay_template_11x9) {
        index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.1518959, 0.1697637, 0.1837415, 0.2093869, 0.2439865, 0.3007294, 0.3954969, 0.5533225, 0.8163059", \
          "0.1841892, 0.2020566, 0.2160345, 0.2416796, 0.2762785, 0.3330195, 0.427787, 0.5856354, 0.8485821", \
          "0.2114772, 0.2293408, 0.2433174, 0.2689655, 0.3035669, 0.3603136, 0.4550822, 0.6129262, 0.8758813", \
          "0.2333279, 0.2511987, 0.2651785, 0.2908307, 0.3254362, 0.3821849, 0.4769584, 0.634805, 0.8977974", \
          "0.2517661, 0.269636, 0.2836155, 0.3092711, 0.3438801, 0.4006226, 0.4954115, 0.6532238, 0.9161898", \
          "0.2825426, 0.3004215, 0.3144067, 0.3400718, 0.3746835, 0.4314263, 0.5262194, 0.6840559, 0.9470352", \
          "0.308149, 0.3260398, 0.3400308, 0.3657045, 0.4003238, 0.4570809, 0.5518532, 0.7096913, 0.9726796", \
          "0.3503665, 0.368289, 0.3822928, 0.4079803, 0.4426131, 0.4993859, 0.5941671, 0.7520213, 1.014979", \
          "0.3853464, 0.403307, 0.4173254, 0.4430284, 0.4776658, 0.5344464, 0.6292433, 0.7870955, 1.05004", \
          "0.4429117, 0.460962, 0.4750102, 0.5007425, 0.5353997, 0.5921831, 0.686988, 0.8448567, 1.107851", \
          "0.4904954, 0.5086554, 0.5227396, 0.5484973, 0.5831683, 0.6399616, 0.734785, 0.8926454, 1.155646" \
        );
      }
      fall_transition (delay_template_11x9) {
        index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.01631271, 0.03153188, 0.04688511, 0.0787019, 0.1242014, 0.2003964, 0.3285588, 0.5422872, 0.8985451", \
          "0.01631547, 0.03153421, 0.04688869, 0.07870203, 0.124204, 0.2003982, 0.3285495, 0.5423066, 0.8985365", \
          "0.01632908, 0.03154502, 0.0468932, 0.07870421, 0.124205, 0.2003986, 0.328548, 0.5422665, 0.8985321", \
          "0.01636815, 0.03157265, 0.04691344, 0.07871387, 0.1242084, 0.2004024, 0.328549, 0.5422578, 0.8985303", \
          "0.01639036, 0.03158877, 0.04692264, 0.07871827, 0.124212, 0.2004073, 0.3285465, 0.5422887, 0.8985473", \
          "0.01645183, 0.03163349, 0.04695524, 0.07873178, 0.1242063, 0.2003998, 0.328519, 0.5422837, 0.8985195", \
          "0.01651763, 0.03168094, 0.04698701, 0.07874406, 0.1242227, 0.200396, 0.3285208, 0.5422471, 0.8985042", \
          "0.01665686, 0.03177908, 0.04705319, 0.07878225, 0.1242362, 0.2004185, 0.328547, 0.5422601, 0.8984811", \
          "0.01680317, 0.03188104, 0.04712259, 0.07881729, 0.1242573, 0.2004148, 0.3285426, 0.5422477, 0.898484", \
          "0.01711519, 0.03209217, 0.04726942, 0.07889477, 0.124285, 0.2004334, 0.3285549, 0.5422779, 0.8984917", \
          "0.01745891, 0.03232234, 0.04742823, 0.07897892, 0.1243277, 0.2004502, 0.3285373, 0.5422551, 0.8985295" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_sense : positive_unate;
      timing_type : clear;
      cell_fall (delay_template_12x14) {
        index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.06281875, 0.06807475, 0.07263804, 0.08096795, 0.08853407, 0.09572454, 0.1095719, 0.1230917, 0.141517, 0.1594199, 0.2165796, 0.3111313, 0.4687817, 0.7316758", \
          "0.09565231, 0.1008237, 0.1053767, 0.1136724, 0.1212478, 0.128462, 0.1423622, 0.1559246, 0.1743661, 0.1922689, 0.2494523, 0.344054, 0.5017373, 0.7646659", \
          "0.1103566, 0.1157431, 0.1203999, 0.1287889, 0.1364027, 0.1436357, 0.1575534, 0.17112, 0.1895426, 0.2074252, 0.264595, 0.3592265, 0.5169278, 0.7798476", \
          "0.122867, 0.1285138, 0.1334109, 0.1421216, 0.1499293, 0.1572465, 0.1712138, 0.1847786, 0.2031619, 0.2210087, 0.2781412, 0.3727785, 0.5304825, 0.7934253", \
          "0.1437402, 0.1499002, 0.1552603, 0.164511, 0.1726661, 0.1802641, 0.1946251, 0.2084012, 0.2267974, 0.2445548, 0.3015583, 0.3961606, 0.553887, 0.8168016", \
          "0.160886, 0.1675333, 0.1733693, 0.1831587, 0.1916657, 0.1995116, 0.2141938, 0.2281319, 0.2466177, 0.2644103, 0.321351, 0.4159053, 0.5735872, 0.836489", \
          "0.188497, 0.1962266, 0.2027945, 0.2136262, 0.2228456, 0.2312071, 0.2465655, 0.2608172, 0.2793476, 0.2970563, 0.3539112, 0.4484847, 0.60611, 0.8689714", \
          "0.2105785, 0.2193067, 0.2265172, 0.2383114, 0.2482243, 0.2571078, 0.2731649, 0.2877123, 0.306257, 0.3238748, 0.3805255, 0.475046, 0.6327188, 0.8955062", \
          "0.2456933, 0.2558573, 0.2641264, 0.2775886, 0.2887713, 0.2986537, 0.3160795, 0.3311376, 0.3496532, 0.3670926, 0.4233792, 0.5176761, 0.6753172, 0.9381928", \
          "0.2736612, 0.2848038, 0.2939127, 0.3087571, 0.3210385, 0.3318207, 0.3504764, 0.3659164, 0.3843584, 0.4016369, 0.4576148, 0.5517222, 0.7092574, 0.9722066", \
          "0.3174181, 0.3300097, 0.3403954, 0.3574247, 0.3714994, 0.3837768, 0.4043606, 0.4202237, 0.4384613, 0.4554714, 0.5109518, 0.6047392, 0.762084, 1.024873", \
          "0.3515721, 0.3652334, 0.3765885, 0.3953119, 0.410812, 0.4242772, 0.446184, 0.4621849, 0.4801937, 0.4969856, 0.5520665, 0.6466727, 0.8052505, 1.068651" \
        );
      }
      fall_transition (delay_template_12x14) {
        index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.01622562, 0.0205163, 0.02465717, 0.0328784, 0.04117579, 0.04957853, 0.06638805, 0.08281095, 0.1052479, 0.1275806, 0.2018843, 0.3288382, 0.5425505, 0.8987783", \
          "0.01659073, 0.02084595, 0.02495011, 0.03309702, 0.04133346, 0.04968607, 0.06640056, 0.08274947, 0.1051347, 0.1274455, 0.2017431, 0.3288181, 0.5425356, 0.8987596", \
          "0.01818725, 0.02215303, 0.02602329, 0.03383387, 0.04183971, 0.05004975, 0.06656393, 0.08279552, 0.1050971, 0.1273776, 0.2016534, 0.3288466, 0.5425888, 0.8988264", \
          "0.01986454, 0.02383369, 0.02766433, 0.03526594, 0.04303574, 0.05102424, 0.06714983, 0.08310551, 0.1051828, 0.127363, 0.2015629, 0.3288772, 0.542568, 0.8988037", \
          "0.02302371, 0.02696838, 0.03070244, 0.03813184, 0.0457371, 0.05353246, 0.06909759, 0.08454496, 0.1061317, 0.1279638, 0.2015302, 0.328972, 0.5426102, 0.8987964", \
          "0.02592179, 0.02991765, 0.03361851, 0.04089784, 0.04832395, 0.05591556, 0.07104763, 0.08612293, 0.1072798, 0.1287849, 0.201824, 0.3292909, 0.5426811, 0.8988753", \
          "0.03104014, 0.03526399, 0.03902613, 0.04620469, 0.05339914, 0.06063739, 0.07479754, 0.08899315, 0.1093013, 0.1302525, 0.2030173, 0.3301821, 0.543197, 0.8989544", \
          "0.03544479, 0.03995876, 0.04387466, 0.05113553, 0.05823811, 0.0651831, 0.07841529, 0.09176795, 0.1112042, 0.1315227, 0.2039333, 0.3309434, 0.5438512, 0.8993598", \
          "0.04284474, 0.04791843, 0.05222323, 0.05990566, 0.06704229, 0.07350222, 0.08505281, 0.09688231, 0.1147005, 0.1338129, 0.2056755, 0.3320652, 0.5449216, 0.9002832", \
          "0.0490505, 0.05459088, 0.05927616, 0.06746855, 0.07472589, 0.08074426, 0.09080946, 0.1013288, 0.1177246, 0.1366212, 0.2077878, 0.3330997, 0.5458099, 0.9011245", \
          "0.05937666, 0.0656273, 0.07093711, 0.08007058, 0.08745031, 0.09254369, 0.1000882, 0.1084554, 0.1255019, 0.1444437, 0.2128474, 0.3360146, 0.547433, 0.9026686", \
          "0.06804915, 0.07481273, 0.08061626, 0.09047021, 0.0976902, 0.1018213, 0.1072677, 0.1177161, 0.1346147, 0.1526427, 0.2186996, 0.3398201, 0.5498879, 0.9041597" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_sense : positive_unate;
      timing_type : preset;
      cell_rise (delay_template_11x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.07934924, 0.08556979, 0.09095549, 0.1005365, 0.1177105, 0.149724, 0.1931463, 0.2644233, 0.383473, 0.5817544, 0.9121199", \
          "0.1056309, 0.1118029, 0.1171494, 0.1266732, 0.1437955, 0.1758056, 0.2192765, 0.2906072, 0.4096866, 0.60802, 0.9384207", \
          "0.1282467, 0.1347427, 0.1402915, 0.1500538, 0.1673058, 0.1993474, 0.2428367, 0.314195, 0.4333024, 0.6316762, 0.9620529", \
          "0.1468138, 0.1537115, 0.1595324, 0.169633, 0.1872966, 0.2197028, 0.2632348, 0.3345837, 0.4537212, 0.652082, 0.982444", \
          "0.1626093, 0.1699242, 0.1760333, 0.1864982, 0.2045019, 0.2370906, 0.2808749, 0.3522482, 0.4713839, 0.6697312, 1.000119", \
          "0.1886679, 0.1968206, 0.20353, 0.2147805, 0.233546, 0.2665714, 0.3104053, 0.3820368, 0.5012533, 0.6995424, 1.029918", \
          "0.2099233, 0.2188562, 0.2261614, 0.2382324, 0.2578477, 0.2914114, 0.3353409, 0.406911, 0.5263386, 0.7246404, 1.054933", \
          "0.2443837, 0.2546312, 0.2630059, 0.2766778, 0.298139, 0.3330523, 0.3773483, 0.4489131, 0.568202, 0.7668364, 1.097089", \
          "0.272801, 0.2840822, 0.2933517, 0.3084547, 0.3317841, 0.3683166, 0.413223, 0.4849174, 0.6041332, 0.8026241, 1.133181", \
          "0.3196592, 0.3324945, 0.3431528, 0.3606163, 0.3873624, 0.4274788, 0.4741208, 0.5465507, 0.6660695, 0.8645404, 1.195099", \
          "0.3581635, 0.3721563, 0.3838798, 0.4032218, 0.43291, 0.4766537, 0.5254644, 0.5990509, 0.7192814, 0.9182043, 1.248764" \
        );
      }
      rise_transition (delay_template_11x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.0199401, 0.02507349, 0.03012275, 0.04029108, 0.0611831, 0.1044482, 0.1660142, 0.2688145, 0.4413983, 0.7295651, 1.209473", \
          "0.019942, 0.02509254, 0.03015019, 0.04032319, 0.06120896, 0.1044512, 0.166019, 0.2687764, 0.4414098, 0.7295209, 1.209355", \
          "0.02180078, 0.02681132, 0.03169019, 0.04150548, 0.06190531, 0.1046756, 0.1660474, 0.2687969, 0.4414489, 0.7294066, 1.209082", \
          "0.02386151, 0.02882875, 0.03364157, 0.04331984, 0.06343334, 0.1056205, 0.1665306, 0.2689025, 0.4415179, 0.7292098, 1.209271", \
          "0.02597887, 0.03093818, 0.0356742, 0.0451268, 0.06479691, 0.1066309, 0.1671736, 0.2693201, 0.4415894, 0.7291563, 1.209131", \
          "0.03015489, 0.03520952, 0.0398651, 0.04894904, 0.06775974, 0.1083845, 0.168345, 0.2700149, 0.4421244, 0.72936, 1.209554", \
          "0.0340473, 0.03931989, 0.04400747, 0.05287191, 0.07095822, 0.1103666, 0.1694204, 0.2707075, 0.4425893, 0.7297451, 1.209463", \
          "0.04085868, 0.04669379, 0.05165946, 0.06052837, 0.07765616, 0.1148675, 0.1719986, 0.2719409, 0.4432469, 0.7306109, 1.210115", \
          "0.04663572, 0.0530185, 0.05837326, 0.0675926, 0.08436626, 0.1198769, 0.1751388, 0.2735422, 0.4440357, 0.730972, 1.210052", \
          "0.05625523, 0.06352729, 0.06963963, 0.07987325, 0.09699862, 0.1304962, 0.18273, 0.2780194, 0.4465259, 0.7323651, 1.211554", \
          "0.06437533, 0.07230951, 0.07908924, 0.0903434, 0.1084447, 0.1412263, 0.1911733, 0.2837732, 0.4500716, 0.7346761, 1.212176" \
        );
      }
    }
  }
  pin (D) {
    direction : input;
    capacitance : 0.002798578;
    rise_capacitance : 0.00279855;
    fall_capacitance : 0.002798578;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0018641, 0.0019198, 0.0020014, 0.002059, 0.0021117, 0.0021531, 0.0021932, 0.0022324, 0.0022703, 0.0023089");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0018287, 0.0018805, 0.0019468, 0.001993, 0.0020392, 0.0020792, 0.0021222, 0.0021699, 0.0022226, 0.0022836");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0020414, 0.0021931, 0.0026078, 0.003233, 0.0040371, 0.0044025, 0.0043715, 0.0043134, 0.0042518, 0.0041879");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0020184, 0.0021384, 0.0025074, 0.003095, 0.0038826, 0.00438, 0.0044005, 0.0043301, 0.0042449, 0.0041445");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0062706, 0.0059036, 0.0050774, 0.0039956, 0.0026574, 0.0020055, 0.0019514, 0.0019405, 0.001938, 0.0019368");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0063938, 0.0060843, 0.0053648, 0.0043677, 0.0030704, 0.0022239, 0.0020852, 0.0020717, 0.0020676, 0.0020653");
      }
    }
  }
  pin (GATE_N) {
    direction : input;
    clock : true;
    capacitance : 0.003224401;
    rise_capacitance : 0.003224313;
    fall_capacitance : 0.003224401;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0021269, 0.0021751, 0.0022479, 0.0023078, 0.0023693, 0.0024219, 0.0024773, 0.0025362, 0.0025984, 0.0026678");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.00218, 0.0022382, 0.0023067, 0.0023517, 0.0023941, 0.0024285, 0.0024629, 0.0024977, 0.0025323, 0.0025688");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0023766, 0.0025383, 0.0029828, 0.0036696, 0.0047022, 0.0051292, 0.0050723, 0.0049759, 0.0048735, 0.0047585");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0023044, 0.0023995, 0.0026998, 0.0031903, 0.0039667, 0.0044649, 0.0050453, 0.0050459, 0.0049911, 0.0049317");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0072395, 0.0068767, 0.0060275, 0.0048474, 0.0031446, 0.0023719, 0.0023184, 0.0023151, 0.0023131, 0.0023119");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0072158, 0.0069275, 0.0063056, 0.005457, 0.0041861, 0.0033524, 0.0023954, 0.0023076, 0.002303, 0.0023003");
      }
    }
  }
  pin (RESET_B) {
    direction : input;
    capacitance : 0.003468589;
    rise_capacitance : 0.003468589;
    fall_capacitance : 0.003397353;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0023631, 0.0023987, 0.00246, 0.0025275, 0.0026313, 0.0027628, 0.0029259, 0.0030131, 0.003056, 0.0030845");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.002382, 0.0024287, 0.0024835, 0.0025255, 0.0025691, 0.002607, 0.0026471, 0.0026895, 0.0027333, 0.002781");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0026513, 0.002961, 0.0036394, 0.0039512, 0.0043649, 0.004693, 0.005003, 0.0048879, 0.0048179, 0.004771");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0025276, 0.002604, 0.0028549, 0.003263, 0.0039697, 0.0044673, 0.0050159, 0.0050029, 0.004951, 0.0048879");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0074582, 0.0069047, 0.0057338, 0.0050974, 0.0042174, 0.003396, 0.0025229, 0.0024773, 0.0024745, 0.002473");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0072401, 0.007009, 0.0064956, 0.0057787, 0.0046097, 0.0037687, 0.0028464, 0.0027617, 0.0027321, 0.00271");
      }
    }
  }
  latch (IQ, IQN) {
    clear : "!RESET_B";
    data_in : "D";
    enable : "!GATE_N";
  }
}

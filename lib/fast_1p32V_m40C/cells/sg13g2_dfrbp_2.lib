/* written by unwound-rc characterise: sg13g2_dfrbp_2 at fast_1p32V_m40C */
cell (sg13g2_dfrbp_2) {
  area : 54.432;
  pin (Q) {
    direction : output;
    function : "IQ";
    max_capacitance : 0.6;
    timing () {
      related_pin : "CLK";
      timing_sense : non_unate;
      timing_type : rising_edge;
      cell_rise (delay_template_10x10) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.1458159, 0.1507059, 0.1542419, 0.1625226, 0.1812014, 0.2078398, 0.2525231, 0.3277278, 0.4533179, 0.6627919", \
          "0.1614673, 0.1663533, 0.169888, 0.178168, 0.196846, 0.2234825, 0.2681672, 0.34336, 0.4689513, 0.6784238", \
          "0.1744038, 0.1792872, 0.1828242, 0.1911065, 0.2097844, 0.2364204, 0.2811007, 0.3563009, 0.4818982, 0.69137", \
          "0.1939697, 0.1988449, 0.2023836, 0.2106663, 0.229339, 0.2559722, 0.3006506, 0.3758529, 0.5014368, 0.7109234", \
          "0.2222831, 0.2271633, 0.2307098, 0.2389952, 0.2576605, 0.2842839, 0.3289608, 0.4041541, 0.529732, 0.739225", \
          "0.2631032, 0.2679696, 0.271515, 0.2797871, 0.298426, 0.3250306, 0.369695, 0.4448885, 0.5704531, 0.7799248", \
          "0.2947117, 0.2995155, 0.3030227, 0.3112455, 0.3298312, 0.3564068, 0.401049, 0.4762287, 0.6017913, 0.8112404", \
          "0.3214195, 0.3261312, 0.3295748, 0.3377239, 0.3562365, 0.3827697, 0.4273885, 0.5025416, 0.6281167, 0.8375657", \
          "0.3661512, 0.3706416, 0.3739136, 0.3818719, 0.4002079, 0.4266415, 0.4711953, 0.5463137, 0.671851, 0.8812881", \
          "0.4036602, 0.4079326, 0.4110098, 0.4187547, 0.4368933, 0.4632211, 0.5076943, 0.5827741, 0.708276, 0.9176889" \
        );
      }
      rise_transition (delay_template_10x10) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.01399407, 0.02133992, 0.02699013, 0.03909352, 0.066614, 0.105905, 0.1716851, 0.282184, 0.4665564, 0.7739233", \
          "0.0139978, 0.02134477, 0.02699344, 0.03909565, 0.06661417, 0.1059053, 0.1716845, 0.2821853, 0.4665499, 0.7739491", \
          "0.01399944, 0.02134663, 0.02699458, 0.03909604, 0.06661449, 0.1059053, 0.1716856, 0.2821879, 0.4665518, 0.7739426", \
          "0.01400805, 0.02135426, 0.02700034, 0.0391001, 0.06661416, 0.1059058, 0.1716859, 0.2821883, 0.4665556, 0.7739455", \
          "0.01402762, 0.0213741, 0.02701433, 0.03910792, 0.06661731, 0.1059066, 0.1716834, 0.2821815, 0.4665545, 0.7739234", \
          "0.01406898, 0.02142116, 0.02705299, 0.03913297, 0.06663006, 0.1059114, 0.1716881, 0.2821769, 0.4665448, 0.7739231", \
          "0.01415318, 0.02152749, 0.02714415, 0.03918817, 0.06665126, 0.1059179, 0.1716898, 0.2821916, 0.4665535, 0.7739302", \
          "0.01426807, 0.02168038, 0.02727404, 0.03926526, 0.06668175, 0.105931, 0.1716941, 0.2821892, 0.4665461, 0.7739216", \
          "0.01456745, 0.02208693, 0.02762379, 0.03947132, 0.06676358, 0.1059672, 0.1717093, 0.2821923, 0.4665575, 0.7739511", \
          "0.01492938, 0.0225836, 0.02805256, 0.03972494, 0.06686769, 0.1060109, 0.1717316, 0.2821994, 0.4665453, 0.7739536" \
        );
      }
      cell_fall (delay_template_10x10) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.128533, 0.1335413, 0.1375602, 0.1458395, 0.1625276, 0.1852487, 0.2228748, 0.2859526, 0.3911473, 0.5665526", \
          "0.144231, 0.1492395, 0.1532583, 0.1615377, 0.1782268, 0.2009488, 0.2385744, 0.301657, 0.4068514, 0.5822649", \
          "0.1570083, 0.1620162, 0.166035, 0.174315, 0.191005, 0.2137279, 0.2513539, 0.3144359, 0.4196299, 0.5950446", \
          "0.1757949, 0.1808006, 0.1848192, 0.1931002, 0.2097918, 0.2325148, 0.2701429, 0.3332291, 0.4384222, 0.6138331", \
          "0.2024802, 0.2074815, 0.2114991, 0.21978, 0.2364724, 0.2591951, 0.2968191, 0.3599072, 0.4651207, 0.6405039", \
          "0.2389178, 0.2439071, 0.2479234, 0.2562045, 0.2728982, 0.2956215, 0.3332519, 0.396324, 0.5015315, 0.6768816", \
          "0.265402, 0.2703825, 0.2743993, 0.2826815, 0.299376, 0.3221016, 0.3597315, 0.4228115, 0.5280305, 0.7033809", \
          "0.286867, 0.291845, 0.2958636, 0.3041471, 0.3208426, 0.3435693, 0.3811979, 0.4442768, 0.5494984, 0.7248662", \
          "0.3216057, 0.3265812, 0.3306019, 0.3388862, 0.3555821, 0.3783088, 0.4159386, 0.4790289, 0.5842433, 0.7596073", \
          "0.3500315, 0.3550035, 0.359022, 0.3673037, 0.3839972, 0.4067245, 0.4443566, 0.5074435, 0.6126328, 0.7880542" \
        );
      }
      fall_transition (delay_template_10x10) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.01183951, 0.01785963, 0.02285236, 0.03303241, 0.0548439, 0.08577563, 0.1378023, 0.2255205, 0.3719451, 0.6161005", \
          "0.01183805, 0.01785792, 0.02285018, 0.03303159, 0.05484078, 0.08577502, 0.1378121, 0.2255212, 0.3719476, 0.6160923", \
          "0.01183742, 0.01785808, 0.02285085, 0.03303143, 0.05484336, 0.0857752, 0.1378024, 0.2255212, 0.3719355, 0.6160932", \
          "0.01183665, 0.01785665, 0.02284964, 0.03302963, 0.05484187, 0.08577517, 0.1378061, 0.2255109, 0.371949, 0.6160951", \
          "0.01183965, 0.01786043, 0.02285228, 0.033033, 0.05484288, 0.0857668, 0.1378137, 0.2255212, 0.3719489, 0.6160284", \
          "0.01183908, 0.01785818, 0.02285093, 0.03303156, 0.05484465, 0.08577325, 0.1378068, 0.2255143, 0.3719277, 0.616022", \
          "0.01183296, 0.01785052, 0.02284414, 0.03302654, 0.05484215, 0.08577554, 0.1378092, 0.2255206, 0.3719391, 0.6160719", \
          "0.01182195, 0.0178377, 0.02283272, 0.03301773, 0.05483623, 0.08576502, 0.1378097, 0.2255087, 0.3719497, 0.6160209", \
          "0.01179498, 0.01780844, 0.02280701, 0.03299935, 0.054826, 0.08576715, 0.1378134, 0.2255193, 0.3719457, 0.6160862", \
          "0.01177942, 0.01779184, 0.02279293, 0.03298777, 0.05482031, 0.08576156, 0.1378086, 0.2255185, 0.3719402, 0.6160907" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_sense : positive_unate;
      timing_type : clear;
      cell_fall (delay_template_9x7) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.1920883, 0.2211191, 0.2435011, 0.280916, 0.3438526, 0.4489569, 0.6243032", \
          "0.2208179, 0.2498467, 0.2722276, 0.3096427, 0.3725765, 0.4776963, 0.6530317", \
          "0.2407123, 0.2697409, 0.2921214, 0.3295352, 0.3924744, 0.497583, 0.6729221", \
          "0.2761584, 0.3101097, 0.3328722, 0.3705593, 0.4337179, 0.538992, 0.7145073", \
          "0.3379774, 0.3718851, 0.3946587, 0.4323649, 0.4955413, 0.6008439, 0.7763967", \
          "0.3839739, 0.4178335, 0.4406123, 0.4783279, 0.541529, 0.6468833, 0.822413", \
          "0.421918, 0.4557322, 0.4785152, 0.5162459, 0.5794588, 0.6848337, 0.8604495", \
          "0.4844153, 0.5181474, 0.5409339, 0.5786769, 0.6419361, 0.7473414, 0.922984", \
          "0.5364927, 0.5701544, 0.5929418, 0.6306961, 0.6939702, 0.7994101, 0.9751078" \
        );
      }
      fall_transition (delay_template_9x7) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.01405689, 0.05560664, 0.08623479, 0.1380718, 0.2256314, 0.3719646, 0.6160963", \
          "0.01405689, 0.05560665, 0.0862292, 0.1380726, 0.2256362, 0.3719704, 0.6160996", \
          "0.01405854, 0.05560707, 0.08623056, 0.1380719, 0.2256396, 0.3719862, 0.6160988", \
          "0.01405874, 0.05560733, 0.08623578, 0.1380731, 0.2256424, 0.3719754, 0.6160953", \
          "0.01407385, 0.05561107, 0.08623826, 0.1380757, 0.2256366, 0.3719725, 0.6160899", \
          "0.01408329, 0.05561554, 0.08623772, 0.138065, 0.2256344, 0.3719485, 0.6160785", \
          "0.01408959, 0.0556193, 0.08623682, 0.1380655, 0.2256393, 0.3719668, 0.6160883", \
          "0.01411651, 0.05562929, 0.08624528, 0.1380786, 0.2256499, 0.3719775, 0.6160971", \
          "0.01415808, 0.05564498, 0.08625731, 0.1380885, 0.2256513, 0.3719767, 0.6160807" \
        );
      }
    }
  }
  pin (Q_N) {
    direction : output;
    function : "IQN";
    max_capacitance : 0.6;
    timing () {
      related_pin : "CLK";
      timing_sense : non_unate;
      timing_type : rising_edge;
      cell_rise (delay_template_11x11) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.08539954, 0.09187852, 0.09714634, 0.1059997, 0.1206653, 0.1452727, 0.1745827, 0.2205183, 0.2963378, 0.4222761, 0.6319542", \
          "0.1011038, 0.1075811, 0.1128479, 0.1217001, 0.1363635, 0.1609663, 0.1902732, 0.2362112, 0.3120292, 0.4379691, 0.647665", \
          "0.1138798, 0.1203574, 0.1256246, 0.1344773, 0.1491396, 0.1737388, 0.2030438, 0.2489791, 0.3248, 0.4507348, 0.6604391", \
          "0.1326729, 0.1391486, 0.1444156, 0.1532658, 0.1679216, 0.192516, 0.2218186, 0.2677525, 0.3435722, 0.4695212, 0.679219", \
          "0.1593441, 0.1658163, 0.1710826, 0.1799373, 0.1945992, 0.2191976, 0.2485015, 0.2944313, 0.3702561, 0.4962056, 0.7059087", \
          "0.1793963, 0.1858528, 0.1911115, 0.1999592, 0.2146162, 0.2392148, 0.2685215, 0.3144585, 0.3902849, 0.5162148, 0.7259277", \
          "0.1958502, 0.2022854, 0.2075321, 0.2163675, 0.2310145, 0.2556093, 0.2849166, 0.3308542, 0.406676, 0.5326169, 0.7423076", \
          "0.2224432, 0.2288371, 0.2340578, 0.242862, 0.2574808, 0.2820601, 0.311365, 0.3573006, 0.4331238, 0.5590766, 0.7687731", \
          "0.2440073, 0.250377, 0.2555778, 0.2643522, 0.2789357, 0.3034903, 0.3327888, 0.3787231, 0.4545319, 0.5804935, 0.7901762", \
          "0.278852, 0.2852116, 0.2903972, 0.2991382, 0.313659, 0.3381452, 0.3674181, 0.4133441, 0.4891511, 0.6150918, 0.824771", \
          "0.3072864, 0.3136523, 0.3188399, 0.3275759, 0.3420694, 0.3664947, 0.3957283, 0.4416304, 0.5174339, 0.643361, 0.8530592" \
        );
      }
      rise_transition (delay_template_11x11) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.01635628, 0.02118978, 0.02548196, 0.03334955, 0.0479296, 0.074964, 0.1119241, 0.1750996, 0.284182, 0.4681755, 0.7755038", \
          "0.01634881, 0.0211815, 0.02547443, 0.03334024, 0.04792179, 0.0749607, 0.1119246, 0.1751027, 0.2841832, 0.4681747, 0.775524", \
          "0.01634759, 0.0211789, 0.02547118, 0.03333742, 0.04792065, 0.07496133, 0.1119255, 0.1750948, 0.2841835, 0.4681766, 0.7755236", \
          "0.01634412, 0.0211775, 0.02546526, 0.03333058, 0.04791437, 0.07496042, 0.1119254, 0.1751073, 0.2841738, 0.4681743, 0.7755227", \
          "0.01632473, 0.02116862, 0.02547157, 0.03334643, 0.04793916, 0.07498243, 0.1119391, 0.1751125, 0.2841786, 0.4681601, 0.7755185", \
          "0.01628356, 0.02113638, 0.02544845, 0.03333481, 0.04794012, 0.07499217, 0.111957, 0.1751051, 0.2841742, 0.4681372, 0.7755065", \
          "0.01623563, 0.02109159, 0.02541135, 0.03330806, 0.04792701, 0.07498996, 0.1119554, 0.1751234, 0.2841755, 0.4681451, 0.775495", \
          "0.01615191, 0.02100371, 0.0253269, 0.03323619, 0.04787653, 0.07496691, 0.1119465, 0.1751206, 0.2841783, 0.4681598, 0.7754856", \
          "0.01611966, 0.02095437, 0.02526735, 0.03316547, 0.04780907, 0.07492523, 0.1119305, 0.1750911, 0.2841514, 0.4681461, 0.7755079", \
          "0.01616232, 0.02096762, 0.0252503, 0.03309655, 0.04768896, 0.07480995, 0.1118507, 0.1750729, 0.2841351, 0.4681144, 0.7754796", \
          "0.01625018, 0.02104294, 0.02531165, 0.03311926, 0.04764066, 0.0747099, 0.1117617, 0.1750096, 0.2841049, 0.4681016, 0.7754634" \
        );
      }
      cell_fall (delay_template_11x11) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.09588493, 0.1032592, 0.1092938, 0.11934, 0.1354963, 0.1610367, 0.1888046, 0.2294551, 0.2939233, 0.3996613, 0.5753021", \
          "0.1115211, 0.1188975, 0.124933, 0.1349797, 0.1511385, 0.1766856, 0.2044581, 0.2451109, 0.3095819, 0.415306, 0.5909311", \
          "0.1244702, 0.1318432, 0.1378744, 0.1479137, 0.1640665, 0.189617, 0.217395, 0.2580533, 0.3225276, 0.4282651, 0.6038936", \
          "0.1440182, 0.1513944, 0.1574279, 0.1674613, 0.1836053, 0.2091585, 0.2369447, 0.2776102, 0.3420857, 0.4478157, 0.6234772", \
          "0.1723905, 0.1797436, 0.1857554, 0.1957649, 0.2118951, 0.2374629, 0.2652695, 0.3059619, 0.3704568, 0.4761857, 0.651858", \
          "0.1944575, 0.2018056, 0.2078112, 0.2178096, 0.2339293, 0.2594997, 0.2873144, 0.3280094, 0.3925146, 0.4982605, 0.6739342", \
          "0.2131, 0.2204669, 0.2264828, 0.2364925, 0.2526235, 0.2782103, 0.3060363, 0.3467432, 0.4112555, 0.5170104, 0.6926456", \
          "0.2441835, 0.2516506, 0.2577323, 0.267823, 0.2840364, 0.3096975, 0.3375618, 0.3782988, 0.4428313, 0.5485822, 0.7242637", \
          "0.2700692, 0.2776976, 0.283891, 0.2941244, 0.3104844, 0.3362638, 0.3641796, 0.404952, 0.4695068, 0.5752829, 0.7509412", \
          "0.3126664, 0.3206913, 0.3271777, 0.337808, 0.3545976, 0.3807242, 0.4087797, 0.4496319, 0.5142256, 0.6200098, 0.7957074", \
          "0.3478308, 0.3562526, 0.3630548, 0.3741385, 0.3914562, 0.4180349, 0.4462827, 0.4872375, 0.5518748, 0.6576789, 0.833381" \
        );
      }
      fall_transition (delay_template_11x11) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.02077211, 0.02581899, 0.03017077, 0.03786022, 0.05125262, 0.07315871, 0.1009947, 0.1482318, 0.2319112, 0.3760758, 0.6194423", \
          "0.02079486, 0.02584199, 0.03019487, 0.03788419, 0.05127452, 0.07317352, 0.101003, 0.1482334, 0.2319367, 0.3760711, 0.6194163", \
          "0.02079119, 0.02584223, 0.03019812, 0.03789424, 0.05128761, 0.07318412, 0.1010087, 0.1482391, 0.2319388, 0.3760714, 0.6193906", \
          "0.02086985, 0.0259256, 0.0302809, 0.03797356, 0.05134656, 0.07321647, 0.1010242, 0.1482451, 0.2319259, 0.3760763, 0.6194067", \
          "0.02092771, 0.025983, 0.03034573, 0.03804885, 0.05143874, 0.07330021, 0.1010936, 0.148284, 0.2319675, 0.3760973, 0.6194439", \
          "0.02113244, 0.02616586, 0.03051408, 0.03819336, 0.05155084, 0.07337262, 0.1011316, 0.1482913, 0.2319527, 0.3760974, 0.6194519", \
          "0.0214855, 0.0264851, 0.03080518, 0.03844216, 0.05174218, 0.07349622, 0.1012092, 0.1483451, 0.2319665, 0.3761, 0.6193975", \
          "0.02251217, 0.02742545, 0.03167154, 0.03919236, 0.05232694, 0.07388511, 0.101456, 0.1484873, 0.2320578, 0.3761463, 0.6194054", \
          "0.02377438, 0.02862144, 0.032799, 0.04018682, 0.05311437, 0.07440976, 0.1018028, 0.1486885, 0.2321792, 0.3761652, 0.6194179", \
          "0.02644855, 0.03127505, 0.03538117, 0.04256673, 0.05508312, 0.07575519, 0.1026703, 0.1491863, 0.2324564, 0.3763254, 0.6195733", \
          "0.02897703, 0.03389047, 0.03801016, 0.04511082, 0.05731112, 0.07735805, 0.1037476, 0.1498067, 0.2327738, 0.3765282, 0.6196764" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_sense : negative_unate;
      timing_type : preset;
      cell_rise (delay_template_10x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.1371991, 0.1452336, 0.1518179, 0.162761, 0.1803414, 0.2083589, 0.2400324, 0.2875407, 0.3640499, 0.4902571, 0.7000854", \
          "0.1659287, 0.173963, 0.1805471, 0.1914894, 0.2090679, 0.2370839, 0.2687584, 0.3162696, 0.3927848, 0.5190013, 0.7288167", \
          "0.189632, 0.1959857, 0.2011108, 0.211383, 0.2289588, 0.2569714, 0.2886457, 0.3361592, 0.4126672, 0.5388862, 0.748715", \
          "0.2338571, 0.2402352, 0.2453741, 0.2539435, 0.2681136, 0.2920718, 0.3211651, 0.3670908, 0.4429763, 0.5690035, 0.7787916", \
          "0.2675042, 0.2739164, 0.279077, 0.2876723, 0.3018658, 0.3258376, 0.3549308, 0.4008556, 0.4767468, 0.602788, 0.8126259", \
          "0.2953956, 0.3018401, 0.3070228, 0.3156436, 0.3298601, 0.3538499, 0.3829544, 0.4288901, 0.5047847, 0.630838, 0.8406624", \
          "0.3411354, 0.3476389, 0.3528607, 0.3615308, 0.3757918, 0.3998117, 0.4289323, 0.4748883, 0.5508131, 0.6769063, 0.8867222", \
          "0.3788572, 0.3854137, 0.3906698, 0.39938, 0.4136783, 0.4377221, 0.466851, 0.5128196, 0.5887693, 0.7148855, 0.924773", \
          "0.4409865, 0.4476275, 0.4529402, 0.4617204, 0.4760806, 0.5001629, 0.5293102, 0.5753057, 0.6513036, 0.7774735, 0.9874035", \
          "0.4927454, 0.499456, 0.5048188, 0.5136592, 0.5280788, 0.5522102, 0.5813866, 0.6274038, 0.7034183, 0.8296478, 1.039657" \
        );
      }
      rise_transition (delay_template_10x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.02438202, 0.03003884, 0.03494918, 0.04357579, 0.05862116, 0.0852576, 0.120843, 0.1818955, 0.2889017, 0.4716291, 0.7785616", \
          "0.02438268, 0.03003764, 0.03494952, 0.0435754, 0.05862319, 0.08526021, 0.1208467, 0.181892, 0.2888998, 0.4716291, 0.7785609", \
          "0.02438803, 0.0300447, 0.03495641, 0.04358493, 0.05863142, 0.08526868, 0.1208499, 0.1818969, 0.2889014, 0.4716243, 0.778563", \
          "0.02443628, 0.03008595, 0.03499356, 0.04361172, 0.05864374, 0.08527308, 0.120853, 0.1818982, 0.2889053, 0.471619, 0.7785661", \
          "0.02449486, 0.03014523, 0.03505153, 0.04367053, 0.05869956, 0.08530587, 0.1208307, 0.1818555, 0.2888559, 0.4716037, 0.7785647", \
          "0.02454849, 0.03019769, 0.03510264, 0.04372022, 0.05874586, 0.08534716, 0.1208803, 0.1818641, 0.2888345, 0.4715484, 0.7785235", \
          "0.02464903, 0.03028913, 0.03518811, 0.04379748, 0.05881236, 0.0853999, 0.1209193, 0.1819006, 0.2888424, 0.4715193, 0.7784582", \
          "0.0247634, 0.03038601, 0.03527366, 0.04387031, 0.0588648, 0.08543297, 0.1209467, 0.1819241, 0.2888816, 0.4715454, 0.7784439", \
          "0.02507384, 0.03065995, 0.03552083, 0.04407883, 0.05904562, 0.08560819, 0.1211206, 0.1820742, 0.2889878, 0.4716275, 0.7784846", \
          "0.0254492, 0.03100384, 0.0358429, 0.04437113, 0.05929554, 0.08579598, 0.1212388, 0.1821447, 0.2890221, 0.4716522, 0.7785234" \
        );
      }
    }
  }
  pin (CLK) {
    direction : input;
    clock : true;
    capacitance : 0.003954722;
    rise_capacitance : 0.003954699;
    fall_capacitance : 0.003954722;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.002713, 0.0027841, 0.0028863, 0.0029632, 0.0030391, 0.0031008, 0.0031612, 0.0032201, 0.0032768, 0.0033338");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0026631, 0.0027304, 0.0028177, 0.0028835, 0.0029524, 0.0030129, 0.0030781, 0.0031497, 0.0032279, 0.0033164");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0030639, 0.0033114, 0.0039941, 0.0049044, 0.005934, 0.0062302, 0.0061134, 0.0060153, 0.005922, 0.0058276");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0030033, 0.0032009, 0.0037984, 0.0046613, 0.0055937, 0.006251, 0.0061338, 0.0060212, 0.0058929, 0.0057464");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0083953, 0.0078464, 0.0065665, 0.0050087, 0.0032743, 0.0026752, 0.0026994, 0.0026983, 0.0026963, 0.0026952");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0086115, 0.0081467, 0.0070318, 0.0055728, 0.0040014, 0.0028637, 0.0028761, 0.0028657, 0.0028623, 0.0028603");
      }
    }
  }
  pin (D) {
    direction : input;
    capacitance : 0.001817195;
    rise_capacitance : 0.001817152;
    fall_capacitance : 0.001817195;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0011308, 0.0011846, 0.0012517, 0.0012981, 0.0013433, 0.001381, 0.0014203, 0.0014628, 0.0015079, 0.0015576");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.001161, 0.0012365, 0.0013223, 0.0013716, 0.0014124, 0.001442, 0.0014698, 0.0014966, 0.0015227, 0.0015495");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.001263, 0.001405, 0.0018366, 0.0025162, 0.0029133, 0.0028682, 0.0028078, 0.0027401, 0.0026666, 0.0025848");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0014322, 0.0015539, 0.0019226, 0.0024869, 0.0028437, 0.0028145, 0.0027716, 0.0027286, 0.0026862, 0.002642");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0043646, 0.0040172, 0.0032016, 0.0020662, 0.001357, 0.0013297, 0.0013212, 0.0013166, 0.0013141, 0.0013125");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0040353, 0.0036638, 0.0028964, 0.0019265, 0.0012891, 0.001258, 0.001253, 0.00125, 0.0012484, 0.0012474");
      }
    }
  }
  pin (RESET_B) {
    direction : input;
    capacitance : 0.004767184;
    rise_capacitance : 0.004767184;
    fall_capacitance : 0.004627218;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.003599, 0.0036673, 0.0037827, 0.0039234, 0.0041292, 0.0042565, 0.0043052, 0.0043302, 0.0043465, 0.0043596");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0038757, 0.0039728, 0.0040638, 0.0041205, 0.0041764, 0.0042249, 0.004277, 0.0043338, 0.0043954, 0.0044657");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0044495, 0.0049543, 0.005322, 0.0054054, 0.0055525, 0.0056711, 0.0059846, 0.0060128, 0.0059879, 0.0059666");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0040577, 0.0041418, 0.004414, 0.004858, 0.0053276, 0.0057307, 0.0058513, 0.0058102, 0.0057303, 0.0056296");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0081641, 0.0072364, 0.0063961, 0.0059192, 0.0051839, 0.0046874, 0.0040949, 0.0039895, 0.0039849, 0.003983");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0073311, 0.0069702, 0.0063555, 0.0055664, 0.0047394, 0.0040358, 0.0037863, 0.0037593, 0.0037477, 0.0037389");
      }
    }
  }
  ff (IQ, IQN) {
    clear : "!RESET_B";
    clocked_on : "CLK";
    next_state : "D";
  }
}

/* written by unwound-rc characterise: sg13g2_buf_1 at slow_1p08V_125C */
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
      cell_rise (delay_template_12x12) {
        index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.0686563, 0.07622407, 0.08316525, 0.09624777, 0.1212537, 0.1457676, 0.1701104, 0.2376423, 0.3490581, 0.5354731, 0.8460809, 1.363741", \
          "0.1037717, 0.1111521, 0.1179709, 0.1309455, 0.1559782, 0.1805961, 0.2050333, 0.2727397, 0.3842975, 0.5708018, 0.8814645, 1.399048", \
          "0.1204091, 0.1278003, 0.134594, 0.147521, 0.1725106, 0.1971271, 0.2215749, 0.2893253, 0.4009077, 0.5874475, 0.8981833, 1.415888", \
          "0.1349965, 0.1426789, 0.1496255, 0.1625666, 0.1874843, 0.2120604, 0.2365014, 0.3042391, 0.4158741, 0.6024458, 0.9131528, 1.430885", \
          "0.159992, 0.168201, 0.17538, 0.1885841, 0.2136966, 0.2382078, 0.2625728, 0.3302281, 0.4418377, 0.6284109, 0.939075, 1.456876", \
          "0.181123, 0.1899243, 0.1974183, 0.2108711, 0.2359998, 0.2606242, 0.2850879, 0.3526009, 0.4641232, 0.650639, 0.9613755, 1.479114", \
          "0.2161645, 0.2261781, 0.2344173, 0.2485824, 0.273964, 0.2984984, 0.3228826, 0.3906167, 0.5019897, 0.6883428, 0.998982, 1.516661", \
          "0.244985, 0.2561352, 0.2651562, 0.2802142, 0.3060971, 0.3306194, 0.3549168, 0.4224568, 0.5340409, 0.720235, 1.030694, 1.548305", \
          "0.2917066, 0.3048027, 0.315289, 0.3322883, 0.359726, 0.3845046, 0.4087243, 0.4759265, 0.58721, 0.7736586, 1.083818, 1.601224", \
          "0.3297119, 0.3443995, 0.3561612, 0.3750362, 0.4044274, 0.4298173, 0.4541256, 0.521098, 0.6321009, 0.8182739, 1.128628, 1.645751", \
          "0.391187, 0.4083593, 0.4222203, 0.4443974, 0.4779323, 0.5052635, 0.5302799, 0.5973032, 0.7078811, 0.8936798, 1.203771, 1.720956", \
          "0.4412898, 0.4603549, 0.4759022, 0.5008728, 0.5383283, 0.5680287, 0.594294, 0.6621149, 0.772594, 0.9582138, 1.268093, 1.785068" \
        );
      }
      rise_transition (delay_template_12x12) {
        index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.02229369, 0.03031693, 0.03854407, 0.05535374, 0.08955171, 0.1240152, 0.1585776, 0.2549296, 0.4144372, 0.6813985, 1.126301, 1.86743", \
          "0.02256376, 0.03052419, 0.03869407, 0.05542529, 0.08957212, 0.1240292, 0.1585752, 0.2549281, 0.4144351, 0.6814128, 1.126039, 1.867803", \
          "0.02375105, 0.03124837, 0.03914083, 0.05562815, 0.08961863, 0.1240411, 0.1585815, 0.2549354, 0.4142535, 0.6813147, 1.126271, 1.867433", \
          "0.02570339, 0.03280024, 0.04034782, 0.05633911, 0.08985413, 0.1241053, 0.1585814, 0.254954, 0.4144367, 0.6814207, 1.126059, 1.867435", \
          "0.02939745, 0.03600469, 0.04311225, 0.0584529, 0.09103299, 0.1248265, 0.1590466, 0.2549822, 0.4144416, 0.6814194, 1.126202, 1.867448", \
          "0.03309591, 0.03931682, 0.04596905, 0.06052942, 0.09249784, 0.1258148, 0.1597613, 0.2554598, 0.4143984, 0.6811904, 1.126115, 1.86737", \
          "0.04009698, 0.04597699, 0.05200298, 0.06522631, 0.09533928, 0.1279014, 0.1614849, 0.2564606, 0.4151663, 0.6815027, 1.126368, 1.867502", \
          "0.04645129, 0.05234072, 0.05806112, 0.07029449, 0.09863558, 0.1301153, 0.1630731, 0.2576033, 0.4159303, 0.6821079, 1.126299, 1.867922", \
          "0.05754649, 0.06382175, 0.06948785, 0.08068802, 0.1061333, 0.1354201, 0.1669262, 0.2596442, 0.417426, 0.6831966, 1.127085, 1.867982", \
          "0.06710417, 0.07390374, 0.07981054, 0.0907605, 0.1142728, 0.1415608, 0.1715753, 0.2620487, 0.4187582, 0.6843833, 1.127788, 1.868386", \
          "0.08342587, 0.09126028, 0.09785715, 0.1092919, 0.1309893, 0.155326, 0.1826307, 0.2683355, 0.4221547, 0.6866775, 1.129815, 1.869841", \
          "0.09749899, 0.1061991, 0.1134955, 0.1258048, 0.1474258, 0.1698846, 0.1950635, 0.2762144, 0.4264225, 0.6891869, 1.131845, 1.871164" \
        );
      }
      cell_fall (delay_template_12x12) {
        index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.07377045, 0.08117882, 0.0877063, 0.09953568, 0.1213503, 0.1423978, 0.1631958, 0.2207157, 0.3154824, 0.4739459, 0.73792, 1.177782", \
          "0.1079964, 0.1152577, 0.1217248, 0.1335542, 0.1554875, 0.1766383, 0.1975148, 0.2551636, 0.3500238, 0.5085376, 0.7725158, 1.212431", \
          "0.1242597, 0.1315505, 0.1380309, 0.1498784, 0.1718406, 0.1930177, 0.213919, 0.2716068, 0.3665183, 0.5250674, 0.7890572, 1.228958", \
          "0.1384432, 0.1460806, 0.1527515, 0.1647059, 0.1866922, 0.2078682, 0.2287691, 0.2864737, 0.3814023, 0.5399668, 0.8040119, 1.243933", \
          "0.1622744, 0.170369, 0.1773483, 0.1897827, 0.212325, 0.2336318, 0.2544995, 0.3121385, 0.4070225, 0.5655813, 0.8296202, 1.26955", \
          "0.1820883, 0.1906683, 0.1979476, 0.2107127, 0.2334655, 0.2550074, 0.2761644, 0.333845, 0.4286159, 0.5871293, 0.8510973, 1.290947", \
          "0.2142178, 0.22377, 0.2316826, 0.2451861, 0.268496, 0.2901471, 0.3112748, 0.3693851, 0.4644071, 0.622658, 0.8865699, 1.326362", \
          "0.239903, 0.2503698, 0.2589205, 0.2732194, 0.2972068, 0.3190495, 0.3401964, 0.3981615, 0.4934492, 0.65189, 0.915549, 1.355186", \
          "0.2799905, 0.292068, 0.3018083, 0.3177175, 0.3432824, 0.3656996, 0.3870117, 0.4448539, 0.5397974, 0.6985991, 0.9624238, 1.4017", \
          "0.3111024, 0.3245298, 0.3353322, 0.3527738, 0.3800516, 0.4032324, 0.42486, 0.4827674, 0.5774494, 0.7359691, 1.000237, 1.439387", \
          "0.3584066, 0.3739967, 0.3865883, 0.4067853, 0.4375307, 0.4625745, 0.485163, 0.5437944, 0.6382957, 0.7964049, 1.060168, 1.500168", \
          "0.3940543, 0.411349, 0.4254113, 0.4480011, 0.482025, 0.5091206, 0.5329638, 0.5929377, 0.687692, 0.8457336, 1.109268, 1.548853" \
        );
      }
      fall_transition (delay_template_12x12) {
        index_1 ("0.0186, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.02183501, 0.02840642, 0.03494889, 0.04812204, 0.07488576, 0.102021, 0.1293537, 0.2059029, 0.3328484, 0.5455521, 0.9001166, 1.491057", \
          "0.02209789, 0.02865732, 0.03516298, 0.04826358, 0.07494156, 0.1020436, 0.1293649, 0.2059002, 0.3328441, 0.5455316, 0.9000765, 1.491025", \
          "0.02314864, 0.02934949, 0.03567087, 0.04856654, 0.07507024, 0.102108, 0.1293962, 0.2059134, 0.3328492, 0.5455508, 0.9000772, 1.490963", \
          "0.02515963, 0.03111224, 0.03713776, 0.04956636, 0.07549785, 0.1022986, 0.1294824, 0.2059285, 0.3328575, 0.5455645, 0.9000715, 1.491053", \
          "0.02866766, 0.03444, 0.04029574, 0.05242139, 0.07753648, 0.1037072, 0.1304577, 0.2061603, 0.3328741, 0.5455577, 0.9000836, 1.491018", \
          "0.03213614, 0.03765721, 0.04323656, 0.05484494, 0.07964359, 0.1054674, 0.1318554, 0.2070881, 0.3331114, 0.5455716, 0.9000573, 1.490947", \
          "0.03874482, 0.04397613, 0.04915309, 0.05990138, 0.08327383, 0.1083959, 0.1345089, 0.2090424, 0.3345112, 0.5461301, 0.9001331, 1.490996", \
          "0.04481732, 0.04997022, 0.05490915, 0.06502717, 0.08713917, 0.1113133, 0.1367603, 0.2108024, 0.3358435, 0.547137, 0.9004307, 1.490987", \
          "0.05553474, 0.06084739, 0.06565142, 0.07503075, 0.09518869, 0.1176446, 0.1417707, 0.2136577, 0.3381193, 0.5490816, 0.9020119, 1.491477", \
          "0.06485541, 0.07049353, 0.07538934, 0.08450301, 0.1033779, 0.1243798, 0.1472808, 0.2169651, 0.3398878, 0.5508459, 0.9034416, 1.492582", \
          "0.08091554, 0.08727464, 0.09257711, 0.1018921, 0.1194944, 0.1384387, 0.1592887, 0.2247942, 0.3443076, 0.5532903, 0.9061179, 1.494619", \
          "0.09486379, 0.1019086, 0.107723, 0.1175557, 0.1349285, 0.1526793, 0.1720065, 0.2338606, 0.3499635, 0.5566052, 0.9080954, 1.49669" \
        );
      }
    }
  }
  pin (A) {
    direction : input;
    capacitance : 0.002654591;
    rise_capacitance : 0.002654591;
    fall_capacitance : 0.002654559;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0017712, 0.0018107, 0.0018709, 0.0019193, 0.0019643, 0.0019988, 0.0020323, 0.0020649, 0.0020962, 0.0021277");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0017167, 0.001757, 0.0018095, 0.0018482, 0.0018856, 0.0019171, 0.0019508, 0.0019875, 0.0020272, 0.0020729");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.001844, 0.0019226, 0.0021315, 0.0024669, 0.0030813, 0.0035842, 0.0041244, 0.0041625, 0.0041125, 0.0040611");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.001845, 0.0019076, 0.0020986, 0.0024147, 0.0030141, 0.0035149, 0.0041186, 0.0042039, 0.0041416, 0.0040673");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0060789, 0.0058623, 0.0053985, 0.0047743, 0.0037398, 0.0028988, 0.0020048, 0.0018659, 0.0018626, 0.0018608");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0062136, 0.0060189, 0.0056011, 0.0050301, 0.004037, 0.0032066, 0.0022165, 0.001997, 0.001991, 0.0019881");
      }
    }
  }
}

/* written by unwound-rc characterise: sg13g2_nor2_1 at typ_1p20V_25C */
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
          "0.04383906, 0.05231145, 0.06065146, 0.07711463, 0.09342003, 0.1096461, 0.1419632, 0.1742012, 0.219026, 0.2638272, 0.3378434, 0.411849, 0.5357098, 0.6595406, 0.8659531, 1.072317, 1.416195, 1.760153", \
          "0.05120848, 0.05961494, 0.06793828, 0.08443117, 0.1007934, 0.1170789, 0.1494956, 0.1818075, 0.2267018, 0.2715561, 0.3456246, 0.4196733, 0.5435977, 0.6674414, 0.8738849, 1.080216, 1.424196, 1.768133", \
          "0.05802386, 0.06637555, 0.07465878, 0.09111279, 0.1074721, 0.1237636, 0.1562238, 0.1885735, 0.2335236, 0.2783867, 0.3525337, 0.4266069, 0.5505343, 0.674458, 0.8808947, 1.087286, 1.43127, 1.775169", \
          "0.06431724, 0.07282997, 0.08109125, 0.09750807, 0.1138468, 0.1301367, 0.1625974, 0.19497, 0.2399466, 0.2848492, 0.3590163, 0.4331162, 0.5570821, 0.6810103, 0.8874289, 1.093907, 1.437889, 1.781779", \
          "0.06925491, 0.07881121, 0.08736779, 0.1037719, 0.120096, 0.1363697, 0.1688333, 0.2012046, 0.2462085, 0.2911283, 0.3653237, 0.439442, 0.5634463, 0.6873492, 0.8938257, 1.100276, 1.444309, 1.788254", \
          "0.07756024, 0.08829423, 0.09810478, 0.1159771, 0.1323264, 0.1485946, 0.1810452, 0.2134213, 0.2584323, 0.303371, 0.3776092, 0.4517628, 0.5757982, 0.6997843, 0.9063183, 1.112736, 1.456752, 1.800705", \
          "0.08437355, 0.096309, 0.1070797, 0.1265449, 0.1443153, 0.1607209, 0.1931796, 0.225554, 0.270572, 0.3155399, 0.3897937, 0.463952, 0.588026, 0.7120359, 0.9186171, 1.125086, 1.469081, 1.813144", \
          "0.09500989, 0.1093057, 0.1219901, 0.1444526, 0.1645448, 0.1831567, 0.2174439, 0.2498622, 0.2949158, 0.3398853, 0.4141796, 0.4883848, 0.6125074, 0.7365667, 0.9431764, 1.149691, 1.493728, 1.837846", \
          "0.1030208, 0.1195068, 0.1340082, 0.1593747, 0.1817406, 0.2022244, 0.2396448, 0.2740564, 0.3192414, 0.3642547, 0.4385532, 0.5127955, 0.6369488, 0.7610257, 0.9677052, 1.17423, 1.518345, 1.862474", \
          "0.1147906, 0.1350719, 0.1527929, 0.1834657, 0.2101087, 0.2341724, 0.2773663, 0.3163668, 0.3663818, 0.413021, 0.4874811, 0.561771, 0.6859867, 0.8101028, 1.016858, 1.22346, 1.567678, 1.911779", \
          "0.1236652, 0.1470658, 0.167483, 0.2027195, 0.2331729, 0.2605068, 0.3091021, 0.3524531, 0.4074082, 0.4582083, 0.5363403, 0.6107771, 0.7351277, 0.8593048, 1.066024, 1.272703, 1.616932, 1.961093", \
          "0.1380348, 0.166206, 0.1908429, 0.2334166, 0.2701859, 0.3031031, 0.3612274, 0.4125132, 0.4766436, 0.5350977, 0.6236792, 0.7055719, 0.8332457, 0.9576217, 1.164552, 1.37128, 1.715562, 2.059745", \
          "0.1504419, 0.1822287, 0.2101144, 0.2584475, 0.3002889, 0.337772, 0.4039345, 0.4621355, 0.5345319, 0.6000279, 0.6983331, 0.7882861, 0.9269706, 1.055845, 1.263099, 1.469886, 1.814356, 2.158493", \
          "0.1709153, 0.2086096, 0.2417398, 0.2993041, 0.3492654, 0.3941083, 0.4733715, 0.5430939, 0.6295921, 0.707456, 0.8233218, 0.928087, 1.087357, 1.233205, 1.45748, 1.667165, 2.012013, 2.35639", \
          "0.1867439, 0.229385, 0.2669213, 0.3322076, 0.3889166, 0.4398457, 0.5299146, 0.6091768, 0.7075015, 0.7959229, 0.9271023, 1.045169, 1.223282, 1.384851, 1.630701, 1.857387, 2.209494, 2.554204" \
        );
      }
      rise_transition (delay_template_15x18) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.02887782, 0.04012291, 0.05135722, 0.07381069, 0.0962572, 0.1186886, 0.1635587, 0.2084232, 0.2708762, 0.3334159, 0.4367716, 0.5401374, 0.7130931, 0.8860269, 1.174432, 1.462747, 1.943436, 2.423942", \
          "0.02891497, 0.04013385, 0.05136303, 0.07381015, 0.09625254, 0.1186924, 0.1635507, 0.2084179, 0.2708815, 0.3333965, 0.436762, 0.5401318, 0.7132134, 0.8861371, 1.17441, 1.462733, 1.943428, 2.423831", \
          "0.02968781, 0.04033395, 0.05141827, 0.07382277, 0.09625109, 0.1186967, 0.1635581, 0.208416, 0.2709128, 0.333384, 0.4366741, 0.5401278, 0.7130439, 0.8862193, 1.174467, 1.462649, 1.943211, 2.423803", \
          "0.0318913, 0.04200488, 0.05245012, 0.07395846, 0.09627112, 0.1186906, 0.1635617, 0.2084147, 0.2709118, 0.3333714, 0.4367707, 0.5401338, 0.7131155, 0.8861889, 1.174565, 1.462887, 1.943351, 2.423776", \
          "0.03473729, 0.04429739, 0.05435074, 0.07520076, 0.09667459, 0.118723, 0.1635484, 0.2084271, 0.2709204, 0.3333899, 0.4367338, 0.5401131, 0.7131979, 0.8860305, 1.174565, 1.46288, 1.943413, 2.423839", \
          "0.04034568, 0.05032877, 0.05948232, 0.07906907, 0.09957961, 0.1206554, 0.1638962, 0.2084328, 0.2708937, 0.3333995, 0.43677, 0.5401106, 0.7131199, 0.8862025, 1.174453, 1.462793, 1.943295, 2.423747", \
          "0.045515, 0.05591054, 0.06584416, 0.08434558, 0.1038538, 0.1241251, 0.1660805, 0.2092728, 0.2708942, 0.3334125, 0.436729, 0.5401261, 0.7130548, 0.8861703, 1.174437, 1.462737, 1.943383, 2.424038", \
          "0.05585702, 0.06690721, 0.07733619, 0.0970621, 0.1155428, 0.1341512, 0.1734996, 0.2146329, 0.2737558, 0.3343109, 0.4367729, 0.5401467, 0.7131109, 0.8862376, 1.174384, 1.462807, 1.943238, 2.423885", \
          "0.06592516, 0.07765526, 0.08859306, 0.1090798, 0.1284493, 0.1471451, 0.1839577, 0.2230507, 0.2799079, 0.338591, 0.4382567, 0.5401741, 0.7130879, 0.8859914, 1.174582, 1.462912, 1.943197, 2.423707", \
          "0.08518148, 0.09809982, 0.110081, 0.1322031, 0.1527138, 0.1723689, 0.2100197, 0.2461629, 0.2986761, 0.3537064, 0.4484303, 0.546227, 0.7142031, 0.8861922, 1.174611, 1.462736, 1.943427, 2.423843", \
          "0.1032265, 0.1171483, 0.1300303, 0.1537634, 0.175631, 0.1962717, 0.2354934, 0.2729408, 0.3232744, 0.3749559, 0.4649514, 0.5588311, 0.7217272, 0.8890059, 1.174396, 1.462629, 1.943395, 2.423979", \
          "0.1354823, 0.1512753, 0.1658819, 0.1927376, 0.2171358, 0.2400818, 0.2828269, 0.3229597, 0.3760308, 0.427318, 0.5103335, 0.5971812, 0.7500252, 0.9092494, 1.183401, 1.464913, 1.943584, 2.424147", \
          "0.1631138, 0.1809016, 0.1973017, 0.2272391, 0.2543399, 0.2794543, 0.3258189, 0.3687294, 0.4251118, 0.4786546, 0.5638989, 0.646642, 0.7904151, 0.9422244, 1.205692, 1.478213, 1.94614, 2.424229", \
          "0.210481, 0.2317126, 0.2514969, 0.2871378, 0.3190807, 0.3485695, 0.4021179, 0.4510078, 0.5137273, 0.5725916, 0.6647004, 0.7519986, 0.8930393, 1.032215, 1.276933, 1.53352, 1.979194, 2.438841", \
          "0.2529497, 0.2769126, 0.2992532, 0.339741, 0.3759848, 0.4091721, 0.4693793, 0.523707, 0.592935, 0.657397, 0.7562265, 0.8494571, 0.9970424, 1.138882, 1.370717, 1.613468, 2.038544, 2.481415" \
        );
      }
      cell_fall (delay_template_15x18) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.02327236, 0.026769, 0.03013886, 0.03667544, 0.04306905, 0.04938674, 0.06190211, 0.07433208, 0.09157349, 0.1087681, 0.137151, 0.165496, 0.2129132, 0.260301, 0.339249, 0.4181743, 0.5496992, 0.6812158", \
          "0.03197221, 0.03539011, 0.03875182, 0.04531669, 0.05174043, 0.05808145, 0.07062832, 0.0830785, 0.1003378, 0.1175452, 0.1459415, 0.174294, 0.2217206, 0.2691117, 0.348066, 0.4269971, 0.5585237, 0.6900422", \
          "0.03960994, 0.04386286, 0.04754641, 0.05408844, 0.06051267, 0.06686314, 0.07942666, 0.09188894, 0.1091605, 0.1263761, 0.1547816, 0.1831411, 0.2305741, 0.2779723, 0.3569253, 0.4358616, 0.5673877, 0.6989132", \
          "0.0460043, 0.0510538, 0.05542975, 0.06289048, 0.06935121, 0.07569701, 0.08826613, 0.1007343, 0.118012, 0.1352318, 0.1636428, 0.1920064, 0.2394443, 0.2868447, 0.3658044, 0.4447337, 0.5762727, 0.7077759", \
          "0.05158345, 0.05735235, 0.06235834, 0.07089091, 0.07813555, 0.0845716, 0.09713642, 0.1096052, 0.1268846, 0.1441061, 0.1725189, 0.2008829, 0.2483231, 0.2957251, 0.3746878, 0.4536224, 0.5851544, 0.7166673", \
          "0.06103511, 0.06807626, 0.07420128, 0.08465295, 0.09351572, 0.1013185, 0.1148033, 0.1272687, 0.1445436, 0.1617602, 0.1901683, 0.2185312, 0.2659668, 0.3133696, 0.3923282, 0.4712658, 0.6027967, 0.7343034", \
          "0.06902414, 0.07718683, 0.08430399, 0.09646971, 0.1067917, 0.1158722, 0.1315382, 0.1449756, 0.1622508, 0.179459, 0.2078553, 0.2362082, 0.2836369, 0.3310341, 0.4099911, 0.4889229, 0.6204432, 0.7519519", \
          "0.08229415, 0.09239627, 0.1012458, 0.1164296, 0.1293449, 0.1407124, 0.1602999, 0.177048, 0.1972838, 0.2150889, 0.2434628, 0.2717887, 0.3191823, 0.3665554, 0.4454865, 0.5244021, 0.6559122, 0.7874236", \
          "0.09319352, 0.1049496, 0.115288, 0.1330901, 0.1482768, 0.1616647, 0.1847447, 0.2044673, 0.228251, 0.2490713, 0.2791498, 0.3074624, 0.3548084, 0.402145, 0.4810343, 0.5599264, 0.6914188, 0.8228987", \
          "0.1108259, 0.1253493, 0.1381906, 0.1604393, 0.1795298, 0.1964181, 0.2256181, 0.2505984, 0.2807026, 0.3070043, 0.3448394, 0.3777932, 0.4263703, 0.4736365, 0.5524219, 0.631227, 0.7626301, 0.8940543", \
          "0.1250237, 0.1418434, 0.1567713, 0.1827526, 0.2051465, 0.2250251, 0.2595098, 0.289088, 0.3247678, 0.3559409, 0.4007348, 0.4396652, 0.4961372, 0.5452711, 0.6239663, 0.7026959, 0.8339817, 0.9653464", \
          "0.1475361, 0.1681197, 0.1864784, 0.218608, 0.2464792, 0.2713441, 0.3147309, 0.3521557, 0.3974725, 0.4371532, 0.4942016, 0.5437392, 0.6153915, 0.6773612, 0.7665489, 0.8458312, 0.976885, 1.108068", \
          "0.1653827, 0.1890581, 0.2102352, 0.2474335, 0.2798334, 0.3088373, 0.3596638, 0.4036977, 0.4572379, 0.5042594, 0.5720093, 0.6308854, 0.716039, 0.7895768, 0.8951429, 0.9863499, 1.120157, 1.251124", \
          "0.1932685, 0.2219671, 0.2477401, 0.2932038, 0.3330123, 0.3688031, 0.4318561, 0.4868193, 0.5540444, 0.6134112, 0.6993891, 0.7743944, 0.8831036, 0.9770329, 1.111666, 1.227631, 1.393866, 1.537333", \
          "0.2150094, 0.2478113, 0.2773326, 0.329569, 0.3754328, 0.4167866, 0.4898892, 0.5538678, 0.632426, 0.7020755, 0.8033513, 0.8920755, 1.0211, 1.132813, 1.293098, 1.431063, 1.628467, 1.79841" \
        );
      }
      fall_transition (delay_template_15x18) {
        index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.01404776, 0.01831999, 0.02252913, 0.03088735, 0.03922086, 0.04754819, 0.06419724, 0.0808479, 0.1040361, 0.1272167, 0.1655503, 0.2038809, 0.2680483, 0.3322187, 0.4391345, 0.5460152, 0.7241598, 0.9023248", \
          "0.01583643, 0.01936696, 0.02310587, 0.03097572, 0.03922445, 0.0475573, 0.06420351, 0.08084602, 0.104036, 0.127219, 0.1655543, 0.2038807, 0.2680474, 0.3321961, 0.4391382, 0.5460161, 0.7241479, 0.9023167", \
          "0.0199135, 0.02271761, 0.02585119, 0.03274091, 0.04016515, 0.0479413, 0.06422669, 0.08086039, 0.1040394, 0.1272196, 0.1655537, 0.2038801, 0.2680477, 0.3322079, 0.4391074, 0.5460154, 0.7241824, 0.9023282", \
          "0.02404395, 0.02716544, 0.02988489, 0.03587421, 0.04255771, 0.04970211, 0.06491412, 0.08094484, 0.1040489, 0.1272164, 0.1655549, 0.2038841, 0.2680486, 0.3321987, 0.439113, 0.5459986, 0.7242282, 0.9023516", \
          "0.02791775, 0.03142364, 0.03447031, 0.03990803, 0.04590971, 0.05246171, 0.06667599, 0.08188881, 0.1041634, 0.1272271, 0.1655562, 0.2038839, 0.268028, 0.3322112, 0.4391268, 0.5460187, 0.7242049, 0.9023471", \
          "0.03502806, 0.03925471, 0.04289085, 0.04909606, 0.05443379, 0.05992933, 0.0723383, 0.08602967, 0.1065173, 0.128143, 0.1655754, 0.2038849, 0.2680447, 0.332218, 0.4391132, 0.5460197, 0.7241962, 0.902366", \
          "0.0415427, 0.04645734, 0.05064898, 0.05773165, 0.06377072, 0.06915963, 0.0799858, 0.09229119, 0.1111226, 0.1313347, 0.1667883, 0.2040039, 0.2680482, 0.3322176, 0.4391256, 0.5460271, 0.724221, 0.9023694", \
          "0.05331923, 0.05954994, 0.06479978, 0.07355824, 0.08092751, 0.08739378, 0.09871167, 0.1089516, 0.1248559, 0.1424904, 0.1742753, 0.2084039, 0.2689066, 0.3322261, 0.4391251, 0.5460408, 0.7242128, 0.9023638", \
          "0.06389799, 0.07131165, 0.07754886, 0.08789121, 0.09652596, 0.1040354, 0.117046, 0.128283, 0.1424459, 0.157873, 0.1863797, 0.2176584, 0.2741577, 0.3341564, 0.4391224, 0.5460377, 0.7242098, 0.9023983", \
          "0.08268926, 0.0922381, 0.1002612, 0.1135683, 0.124588, 0.1340499, 0.150254, 0.164092, 0.180868, 0.1957501, 0.2191632, 0.2454681, 0.2947504, 0.3485678, 0.445175, 0.547175, 0.7242444, 0.902395", \
          "0.09937747, 0.1108388, 0.1204806, 0.136465, 0.1496275, 0.1609196, 0.180142, 0.1964605, 0.2159977, 0.2331774, 0.2582056, 0.281129, 0.3242268, 0.3725755, 0.461242, 0.5567704, 0.7259992, 0.9024295", \
          "0.1288836, 0.1436612, 0.1561076, 0.1767364, 0.1938606, 0.2085443, 0.2333137, 0.25406, 0.27886, 0.3004156, 0.331355, 0.3584856, 0.3986023, 0.4378486, 0.5127987, 0.5963265, 0.7490907, 0.9124842", \
          "0.1551881, 0.1727714, 0.1877359, 0.2124858, 0.2330035, 0.2507168, 0.2805596, 0.3054302, 0.3351025, 0.3606589, 0.3971761, 0.4288172, 0.4752298, 0.5162429, 0.580789, 0.6543509, 0.7918951, 0.9425967", \
          "0.2024403, 0.2248834, 0.2439521, 0.2757186, 0.3021775, 0.3250165, 0.3635777, 0.3961862, 0.4344127, 0.4676017, 0.5144821, 0.5550106, 0.6128604, 0.6635616, 0.7368783, 0.8016353, 0.9142521, 1.042585", \
          "0.2452415, 0.2717873, 0.2944384, 0.3322485, 0.3636999, 0.3909363, 0.4373608, 0.4763744, 0.5226426, 0.5624425, 0.6189125, 0.6673505, 0.7366682, 0.7961154, 0.8820155, 0.9568022, 1.066554, 1.176099" \
        );
      }
    }
    timing () {
      related_pin : "B";
      timing_sense : negative_unate;
      timing_type : combinational;
      cell_rise (delay_template_21x19) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.04785, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0017, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.03514609, 0.03955592, 0.04390271, 0.05245446, 0.06920303, 0.08568532, 0.1020325, 0.1345041, 0.1668268, 0.2117412, 0.2565763, 0.3306603, 0.404682, 0.5285766, 0.6524646, 0.8588723, 1.06525, 1.409113, 1.753122", \
          "0.03819483, 0.04253301, 0.04683439, 0.05534579, 0.07210633, 0.08864046, 0.1050339, 0.1375971, 0.1699892, 0.2149531, 0.2598469, 0.3339695, 0.4080167, 0.5319702, 0.6558533, 0.8622722, 1.068682, 1.412613, 1.756578", \
          "0.04155266, 0.04582258, 0.05007393, 0.05852148, 0.07523706, 0.09177408, 0.1081903, 0.1407995, 0.1732365, 0.2182541, 0.263162, 0.3373355, 0.4114409, 0.5354108, 0.659297, 0.8657241, 1.072142, 1.416117, 1.760042", \
          "0.04507508, 0.04928083, 0.0534849, 0.06186451, 0.07851187, 0.09502914, 0.1114445, 0.144073, 0.1765406, 0.2215921, 0.2665406, 0.3407464, 0.4148495, 0.5388606, 0.6627963, 0.8692786, 1.075695, 1.419626, 1.76355", \
          "0.04870638, 0.0528448, 0.05700255, 0.06531815, 0.08188998, 0.09837196, 0.1147714, 0.1474098, 0.1798843, 0.2249621, 0.2699398, 0.3441635, 0.4183187, 0.5423434, 0.6662883, 0.8727389, 1.079211, 1.423205, 1.767183", \
          "0.05424991, 0.05945652, 0.06423814, 0.0724293, 0.0888516, 0.1052508, 0.1216076, 0.1542033, 0.1866831, 0.2317918, 0.2767925, 0.3510723, 0.4252443, 0.5492877, 0.6732914, 0.8798184, 1.086278, 1.430299, 1.774212", \
          "0.05892378, 0.06472846, 0.07004608, 0.0796283, 0.09599371, 0.1123047, 0.1286043, 0.1611447, 0.1936074, 0.2387075, 0.2837145, 0.3579959, 0.432196, 0.5562797, 0.6803162, 0.8868489, 1.093336, 1.437319, 1.781302", \
          "0.06300417, 0.06935503, 0.07516912, 0.08562293, 0.1031921, 0.119418, 0.1356602, 0.1681287, 0.2005522, 0.2456303, 0.290637, 0.364951, 0.4391469, 0.5632595, 0.687265, 0.8938792, 1.100359, 1.444414, 1.788412", \
          "0.06666017, 0.07351321, 0.0797875, 0.09106222, 0.1102769, 0.1266181, 0.1427982, 0.1751919, 0.2075706, 0.2526183, 0.2976045, 0.3719074, 0.4461319, 0.57024, 0.6942846, 0.9008913, 1.107414, 1.451413, 1.795405", \
          "0.07303823, 0.08078392, 0.08788631, 0.1006565, 0.1223729, 0.1409043, 0.1572525, 0.1894933, 0.2217703, 0.266742, 0.3116807, 0.3859549, 0.460153, 0.5843132, 0.7083354, 0.9149431, 1.121512, 1.465576, 1.809583", \
          "0.08343976, 0.09263301, 0.1011027, 0.1163935, 0.1424691, 0.164668, 0.1843477, 0.2186462, 0.2507353, 0.2955072, 0.3403211, 0.4144518, 0.4885938, 0.6126872, 0.7367323, 0.9433573, 1.14984, 1.493964, 1.838088", \
          "0.09192706, 0.1022738, 0.1118331, 0.1291777, 0.1589034, 0.1842828, 0.2067631, 0.2459856, 0.2800458, 0.3246402, 0.3693132, 0.4432826, 0.5172966, 0.6412796, 0.7652854, 0.9718709, 1.178403, 1.522514, 1.866531", \
          "0.09924339, 0.1105644, 0.1210489, 0.1401153, 0.1729804, 0.2011477, 0.2261363, 0.2696981, 0.307542, 0.3540543, 0.3985957, 0.4723891, 0.5462885, 0.6701469, 0.794047, 1.000504, 1.207039, 1.551153, 1.89515", \
          "0.1057303, 0.1179067, 0.1291963, 0.1497841, 0.1853776, 0.21602, 0.2432541, 0.2907844, 0.3320387, 0.3826712, 0.4280518, 0.5016891, 0.5754475, 0.6991428, 0.8229444, 1.029308, 1.235793, 1.579758, 1.923863", \
          "0.1169693, 0.130632, 0.143314, 0.1664698, 0.2067248, 0.2415812, 0.2727293, 0.3272758, 0.3746643, 0.4327403, 0.484414, 0.5606191, 0.6341362, 0.7575025, 0.8810748, 1.087229, 1.293501, 1.637351, 1.98135", \
          "0.1265867, 0.141524, 0.1553998, 0.1807653, 0.224924, 0.2633361, 0.2977683, 0.3583336, 0.411121, 0.4758482, 0.5333858, 0.6177722, 0.69313, 0.8161958, 0.9395053, 1.145381, 1.351464, 1.695164, 2.038961", \
          "0.135069, 0.1511394, 0.1660786, 0.1933745, 0.2409914, 0.2824941, 0.3197927, 0.3856476, 0.443212, 0.5139556, 0.5768471, 0.6690052, 0.7508175, 0.8751315, 0.9982483, 1.203784, 1.409631, 1.753071, 2.096676", \
          "0.1496431, 0.1676964, 0.1844874, 0.2151658, 0.2687281, 0.3155225, 0.3576894, 0.432494, 0.4983084, 0.5794963, 0.6519108, 0.7580009, 0.8520749, 0.9913739, 1.116227, 1.321222, 1.526588, 1.869508, 2.212696", \
          "0.1620323, 0.1817866, 0.2001403, 0.2337357, 0.2924272, 0.3437182, 0.3900322, 0.4723833, 0.5450882, 0.6351619, 0.715754, 0.83414, 0.939155, 1.094468, 1.231937, 1.439257, 1.644191, 1.986525, 2.329324", \
          "0.1728939, 0.1941376, 0.2139104, 0.2500805, 0.3133123, 0.368622, 0.4185449, 0.5074992, 0.5861857, 0.6840406, 0.7718066, 0.9011253, 1.016002, 1.185934, 1.336191, 1.557453, 1.762299, 2.104009, 2.446286", \
          "0.1914725, 0.2152952, 0.2374798, 0.2781056, 0.3492273, 0.4114726, 0.4676958, 0.5679554, 0.6569141, 0.7678687, 0.8679059, 1.016016, 1.148094, 1.343922, 1.517156, 1.771709, 1.996811, 2.340032, 2.681512" \
        );
      }
      rise_transition (delay_template_21x19) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.04785, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0017, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.02884584, 0.03448394, 0.04011341, 0.05135616, 0.0738151, 0.09625654, 0.1186839, 0.1635615, 0.2084234, 0.2709172, 0.3334117, 0.4366966, 0.540133, 0.7131081, 0.8861864, 1.17431, 1.462911, 1.943434, 2.423969", \
          "0.02881168, 0.0344654, 0.04010187, 0.0513528, 0.07381576, 0.09626009, 0.1186948, 0.1635544, 0.2084086, 0.2708914, 0.3334143, 0.4367137, 0.5401016, 0.7131197, 0.8860486, 1.174555, 1.462691, 1.943434, 2.423951", \
          "0.0293821, 0.03449603, 0.04006594, 0.05134341, 0.07381416, 0.09625757, 0.1186907, 0.1635571, 0.2084033, 0.2709088, 0.3333861, 0.43677, 0.5401372, 0.7131643, 0.8861408, 1.174568, 1.462697, 1.943383, 2.423802", \
          "0.03108213, 0.03584467, 0.04082945, 0.05129987, 0.07381037, 0.09625762, 0.1186804, 0.163549, 0.2084157, 0.2708952, 0.3334098, 0.4367166, 0.5400856, 0.7131428, 0.8861334, 1.174337, 1.46276, 1.943447, 2.4237", \
          "0.03315799, 0.03760165, 0.04229728, 0.05224786, 0.07379223, 0.09625411, 0.1186953, 0.1635591, 0.2084219, 0.2708841, 0.3334168, 0.4367419, 0.5401082, 0.7132024, 0.8861644, 1.174564, 1.462715, 1.943213, 2.423979", \
          "0.03804255, 0.04193416, 0.04613612, 0.05519605, 0.0750349, 0.09628665, 0.1186897, 0.1635578, 0.208428, 0.2709049, 0.3334168, 0.4367116, 0.5400595, 0.7130597, 0.88622, 1.174321, 1.462882, 1.943252, 2.423708", \
          "0.0435302, 0.04697284, 0.0507468, 0.05905471, 0.07760851, 0.09779066, 0.1189975, 0.1635619, 0.2084078, 0.2709145, 0.3334195, 0.4367613, 0.5401185, 0.7129979, 0.8862186, 1.174551, 1.462903, 1.943388, 2.423762", \
          "0.04710499, 0.05204446, 0.05582613, 0.06348449, 0.08091448, 0.1001128, 0.120508, 0.1635421, 0.2084178, 0.2708976, 0.3334115, 0.436704, 0.5400501, 0.7130784, 0.8860189, 1.174492, 1.462904, 1.943162, 2.423981", \
          "0.05057288, 0.05575452, 0.06058767, 0.06829987, 0.08474334, 0.1030972, 0.1227054, 0.1644165, 0.2084135, 0.2709078, 0.3333662, 0.4367686, 0.5400131, 0.7130141, 0.8861217, 1.174428, 1.462788, 1.943364, 2.423794", \
          "0.05708058, 0.06278729, 0.06806132, 0.07772131, 0.09357081, 0.1104163, 0.1286368, 0.1679382, 0.2097974, 0.2709155, 0.333413, 0.4367088, 0.540057, 0.7132388, 0.8861391, 1.174571, 1.462817, 1.943463, 2.423774", \
          "0.06863372, 0.07537268, 0.08155572, 0.09273686, 0.1121229, 0.1284071, 0.1445028, 0.1798115, 0.2181856, 0.2749443, 0.3344404, 0.4367791, 0.5401418, 0.7131851, 0.8862368, 1.174451, 1.462938, 1.94331, 2.423862", \
          "0.07877295, 0.08640351, 0.09340891, 0.1060683, 0.1277344, 0.1465724, 0.1632618, 0.1955958, 0.2311091, 0.2841839, 0.340449, 0.4381325, 0.5400684, 0.7130697, 0.8862485, 1.174519, 1.462668, 1.943397, 2.424028", \
          "0.08803981, 0.09641152, 0.1041333, 0.118111, 0.1420005, 0.1625361, 0.181072, 0.2137099, 0.246902, 0.2968635, 0.3501683, 0.4438324, 0.5420777, 0.7132506, 0.886268, 1.174469, 1.462837, 1.943532, 2.42407", \
          "0.09667211, 0.1056756, 0.1140202, 0.1291756, 0.155141, 0.1773549, 0.1972708, 0.2327071, 0.2645146, 0.3118602, 0.3626493, 0.4523902, 0.5473332, 0.7139092, 0.8861751, 1.174373, 1.4629, 1.943378, 2.424075", \
          "0.1126516, 0.1227464, 0.1321503, 0.1492792, 0.1788422, 0.2042186, 0.2267554, 0.2664704, 0.3017044, 0.3464374, 0.3932444, 0.4762068, 0.5652469, 0.7228637, 0.888486, 1.174613, 1.462997, 1.943528, 2.424066", \
          "0.1274188, 0.13851, 0.1487636, 0.1675352, 0.2001276, 0.228252, 0.2532813, 0.2971078, 0.3356453, 0.3838605, 0.4283277, 0.5063322, 0.5900764, 0.7397622, 0.8986045, 1.175831, 1.463023, 1.943285, 2.424124", \
          "0.1413645, 0.1532837, 0.1642858, 0.1845374, 0.2197732, 0.2503007, 0.2775237, 0.3252402, 0.3669485, 0.4187731, 0.4657563, 0.5400196, 0.6196651, 0.7624862, 0.9148102, 1.182982, 1.463568, 1.943497, 2.423946", \
          "0.1674754, 0.1808239, 0.1932936, 0.2159926, 0.2556564, 0.2902675, 0.3213223, 0.3759384, 0.4236338, 0.4822632, 0.5350822, 0.6139583, 0.6879279, 0.8195024, 0.9612446, 1.213137, 1.47929, 1.944574, 2.424219", \
          "0.1920275, 0.2066661, 0.2201812, 0.2451172, 0.2885327, 0.3264812, 0.360725, 0.4212139, 0.474279, 0.5394618, 0.5976384, 0.6840606, 0.7620159, 0.8869038, 1.019567, 1.257786, 1.511221, 1.957898, 2.425229", \
          "0.2153039, 0.2310767, 0.2457819, 0.27251, 0.3193236, 0.3602115, 0.397194, 0.4628554, 0.5205301, 0.591689, 0.6551433, 0.7486791, 0.8326297, 0.9598267, 1.086456, 1.312048, 1.554678, 1.984546, 2.437257", \
          "0.259828, 0.2773029, 0.2938432, 0.3239056, 0.3765889, 0.4226708, 0.46419, 0.538425, 0.6040839, 0.6855178, 0.758366, 0.8652614, 0.960848, 1.103404, 1.232453, 1.442309, 1.665461, 2.066268, 2.49245" \
        );
      }
      cell_fall (delay_template_21x19) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.04785, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0017, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.02011195, 0.02184752, 0.02354376, 0.02685165, 0.03327497, 0.03957424, 0.04581255, 0.05820816, 0.07054979, 0.08769781, 0.1048274, 0.1331329, 0.1614227, 0.208774, 0.2561034, 0.335014, 0.4138888, 0.5453836, 0.6768748", \
          "0.02436141, 0.02607707, 0.02776669, 0.0310815, 0.03754109, 0.04387292, 0.05014052, 0.06257344, 0.07493801, 0.09211236, 0.109254, 0.1375732, 0.1658678, 0.2132273, 0.2605804, 0.3394875, 0.4183842, 0.5498635, 0.6813473", \
          "0.02808466, 0.03019989, 0.03207448, 0.03537616, 0.04184133, 0.0481908, 0.05447508, 0.06693296, 0.07932145, 0.09651051, 0.1136631, 0.1420012, 0.1703049, 0.2176796, 0.2650343, 0.3439265, 0.4228434, 0.554305, 0.6858472", \
          "0.03125437, 0.03368963, 0.03587337, 0.03970144, 0.04617634, 0.0525312, 0.0588229, 0.07130244, 0.08369996, 0.1009074, 0.1180723, 0.1464177, 0.1747327, 0.222114, 0.2694753, 0.3483707, 0.4272763, 0.5587656, 0.6902661", \
          "0.03407633, 0.03680804, 0.03925837, 0.04355352, 0.0505415, 0.05689371, 0.06318945, 0.07567686, 0.08808929, 0.1053056, 0.1224765, 0.1508365, 0.1791537, 0.2265397, 0.2739149, 0.3528137, 0.4317166, 0.5632185, 0.69472", \
          "0.03897712, 0.04224795, 0.04518534, 0.05033577, 0.05877476, 0.06567622, 0.07196746, 0.0844627, 0.09688567, 0.1141148, 0.1313069, 0.1596751, 0.1880038, 0.235402, 0.2827799, 0.361708, 0.4406148, 0.5721067, 0.7035936", \
          "0.04317557, 0.04693084, 0.05030764, 0.0562332, 0.06594263, 0.07391433, 0.08079697, 0.09328446, 0.1057104, 0.1229485, 0.1401435, 0.1685167, 0.1968662, 0.2442762, 0.291643, 0.370587, 0.4494822, 0.5809983, 0.7124841", \
          "0.04684814, 0.0510418, 0.05481741, 0.06145205, 0.07233251, 0.08125682, 0.08895845, 0.1020726, 0.1144907, 0.131731, 0.1489301, 0.1773143, 0.2056586, 0.2530755, 0.3004621, 0.3794023, 0.4583182, 0.5898151, 0.7213269", \
          "0.0501469, 0.05474834, 0.05889591, 0.066189, 0.07816393, 0.08798733, 0.09645624, 0.1108079, 0.1232957, 0.1405312, 0.1577295, 0.1861096, 0.2144586, 0.2618839, 0.3092622, 0.3881936, 0.4671277, 0.5986248, 0.7301046", \
          "0.05591946, 0.06125888, 0.06607919, 0.07457955, 0.08856256, 0.1000503, 0.1099413, 0.1266803, 0.1407894, 0.1581775, 0.1753661, 0.2037475, 0.2320962, 0.2795129, 0.3268934, 0.405849, 0.4847756, 0.6162807, 0.7477725", \
          "0.06530106, 0.07190188, 0.07788026, 0.08845903, 0.1059599, 0.1203812, 0.1328157, 0.1538345, 0.171501, 0.1925855, 0.2109089, 0.239252, 0.2675776, 0.3149789, 0.3623505, 0.4412993, 0.5202125, 0.6517185, 0.7832186", \
          "0.07282785, 0.08049614, 0.08745781, 0.09980946, 0.1203295, 0.1373093, 0.1519808, 0.176801, 0.197658, 0.2224959, 0.2440274, 0.2748778, 0.3031687, 0.3505294, 0.3978867, 0.4767704, 0.5557016, 0.6871911, 0.8186522", \
          "0.07916118, 0.0877748, 0.09560004, 0.109521, 0.1327245, 0.1519886, 0.1686737, 0.196946, 0.2207167, 0.2490136, 0.2735282, 0.3085382, 0.3389032, 0.3862306, 0.4335491, 0.5123982, 0.591268, 0.722744, 0.854184", \
          "0.08463626, 0.09409657, 0.102705, 0.1180416, 0.1436721, 0.165016, 0.1835356, 0.2149897, 0.2414644, 0.2729855, 0.3002706, 0.3391883, 0.3728787, 0.4219786, 0.4692678, 0.5480802, 0.6268997, 0.7583284, 0.8897878", \
          "0.09377828, 0.1047243, 0.1147118, 0.1325464, 0.162482, 0.1875073, 0.2093152, 0.246476, 0.2778561, 0.315264, 0.3476349, 0.3937817, 0.4336298, 0.4911101, 0.5408136, 0.6195457, 0.6983078, 0.8296339, 0.9610274", \
          "0.101221, 0.1134662, 0.1246503, 0.1446674, 0.1783507, 0.2066327, 0.231317, 0.2735412, 0.3092977, 0.3520198, 0.3890141, 0.4417556, 0.487258, 0.5527624, 0.6092759, 0.6910581, 0.7697669, 0.9009897, 1.032282", \
          "0.1074778, 0.1208737, 0.1331291, 0.1550976, 0.1921705, 0.2233519, 0.2506558, 0.2974461, 0.337178, 0.3847408, 0.4260208, 0.4848652, 0.5356357, 0.6086812, 0.6715648, 0.7617329, 0.8413018, 0.9724085, 1.10365", \
          "0.1175131, 0.1329244, 0.1470591, 0.1724531, 0.2154429, 0.2517772, 0.2836832, 0.3385559, 0.3853465, 0.4415775, 0.490501, 0.5604659, 0.6208845, 0.7077455, 0.7824207, 0.8892466, 0.9812437, 1.11557, 1.246609", \
          "0.1252558, 0.1424263, 0.158161, 0.1865183, 0.2346714, 0.2754624, 0.3113922, 0.3733081, 0.4263368, 0.490181, 0.545948, 0.6258249, 0.6949164, 0.794358, 0.8798319, 1.001954, 1.106915, 1.257294, 1.389815", \
          "0.1314209, 0.1501277, 0.1673086, 0.1982747, 0.2510399, 0.2958207, 0.3353424, 0.4036532, 0.4622183, 0.532938, 0.5948376, 0.6837455, 0.7608115, 0.8718744, 0.9673461, 1.103729, 1.220787, 1.388235, 1.532459", \
          "0.1404575, 0.1618164, 0.1814898, 0.2170279, 0.2777898, 0.3296074, 0.3753927, 0.4548336, 0.5232147, 0.6061566, 0.6788799, 0.7838105, 0.8750931, 1.007015, 1.120717, 1.283183, 1.422559, 1.621479, 1.792389" \
        );
      }
      fall_transition (delay_template_21x19) {
        index_1 ("0.0186, 0.02835, 0.0381, 0.04785, 0.0576, 0.0771, 0.0966, 0.11595, 0.1353, 0.174, 0.2517, 0.3294, 0.40725, 0.4851, 0.6408, 0.79635, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0017, 0.0024, 0.0038, 0.0066, 0.0094, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648, 0.0864, 0.108, 0.144, 0.18, 0.24, 0.3");
        values ( \
          "0.009883381, 0.01195451, 0.01403256, 0.0181875, 0.02649887, 0.03481175, 0.04312404, 0.05974782, 0.07637849, 0.09953372, 0.1226935, 0.1609884, 0.1992759, 0.2634138, 0.3275403, 0.4344073, 0.5412926, 0.7194386, 0.8975711", \
          "0.0111621, 0.01280533, 0.01456712, 0.01832621, 0.02649921, 0.03481025, 0.04312213, 0.05975261, 0.07637525, 0.09953369, 0.1226918, 0.1609894, 0.1992911, 0.2634151, 0.3275474, 0.4343937, 0.5412645, 0.7194384, 0.8975631", \
          "0.01323461, 0.01457057, 0.01606933, 0.0193925, 0.0267976, 0.03481111, 0.04312359, 0.05975098, 0.07637901, 0.09953433, 0.122693, 0.1610043, 0.1992851, 0.2633943, 0.3275199, 0.4344211, 0.5412549, 0.7194083, 0.8975974", \
          "0.01561444, 0.01685576, 0.01810796, 0.02101549, 0.02778749, 0.03527474, 0.04318459, 0.05974928, 0.07637807, 0.09953629, 0.1226932, 0.1609912, 0.1992834, 0.2633997, 0.3275185, 0.4344309, 0.54132, 0.7194299, 0.8975322", \
          "0.01773091, 0.01920544, 0.02052777, 0.02304294, 0.02920872, 0.03623078, 0.04375383, 0.05974865, 0.07637478, 0.0995364, 0.1226949, 0.1609831, 0.1992907, 0.2634198, 0.3275199, 0.4344145, 0.5413124, 0.7194009, 0.8975056", \
          "0.02172281, 0.02343913, 0.02500116, 0.02782986, 0.03298491, 0.03912898, 0.04592515, 0.06072216, 0.07651925, 0.0995338, 0.1226858, 0.1609914, 0.1993023, 0.2634208, 0.3275321, 0.4344141, 0.541277, 0.7194638, 0.8975473", \
          "0.025459, 0.02740363, 0.02916481, 0.0323226, 0.03765728, 0.04298503, 0.04909565, 0.06278201, 0.07768948, 0.09971252, 0.1226891, 0.1609939, 0.1992918, 0.2634104, 0.3275305, 0.4344176, 0.5412935, 0.7193903, 0.8975212", \
          "0.02894555, 0.03111848, 0.03307225, 0.03655536, 0.04244699, 0.04748285, 0.05296423, 0.06560299, 0.07966798, 0.1007206, 0.1228829, 0.1609884, 0.1992878, 0.2634134, 0.3275194, 0.4343939, 0.5412813, 0.7194623, 0.8974899", \
          "0.03225152, 0.03465046, 0.03679992, 0.04059168, 0.04696101, 0.05239814, 0.05737407, 0.06904157, 0.08228457, 0.102408, 0.1238001, 0.1609919, 0.1992912, 0.263414, 0.3275536, 0.4344309, 0.5412786, 0.7193967, 0.8975441", \
          "0.03844636, 0.04125767, 0.0437796, 0.04818663, 0.05550588, 0.06165191, 0.06710641, 0.07728318, 0.08903108, 0.107377, 0.1272758, 0.1624367, 0.1994468, 0.2634187, 0.3275515, 0.4344056, 0.5412614, 0.7194387, 0.8975189", \
          "0.04962835, 0.05319235, 0.05639109, 0.06198541, 0.07110875, 0.07862646, 0.08522327, 0.09663116, 0.1066332, 0.1218101, 0.1389884, 0.1704021, 0.2041795, 0.264403, 0.3275503, 0.4344119, 0.5413036, 0.7194207, 0.8975699", \
          "0.05969157, 0.0639375, 0.06773951, 0.07438448, 0.08519409, 0.0940471, 0.1017215, 0.1148668, 0.1261973, 0.1401644, 0.1549865, 0.1829356, 0.2138436, 0.2699087, 0.3297191, 0.4344342, 0.5413496, 0.7194123, 0.8975588", \
          "0.06901555, 0.07387455, 0.07822944, 0.08583251, 0.0982513, 0.1083826, 0.1170631, 0.1318664, 0.1445358, 0.1599172, 0.1736988, 0.1985495, 0.226868, 0.2791702, 0.3357398, 0.436153, 0.5413207, 0.7194537, 0.8975849", \
          "0.07778295, 0.08319461, 0.08806427, 0.09656831, 0.1104499, 0.1217654, 0.1314767, 0.1479441, 0.1618726, 0.1787166, 0.1936664, 0.2165616, 0.2423846, 0.2910273, 0.3445734, 0.4407763, 0.5424615, 0.71946, 0.8975401", \
          "0.09409743, 0.1005348, 0.1063117, 0.116432, 0.1330081, 0.1464984, 0.1581188, 0.1775936, 0.1940722, 0.2136838, 0.2309616, 0.2561111, 0.2787074, 0.3210815, 0.3688704, 0.4572641, 0.5525357, 0.7209645, 0.8975675", \
          "0.1092206, 0.116565, 0.1231539, 0.134725, 0.1537329, 0.1692716, 0.1825525, 0.2050305, 0.2237514, 0.2460898, 0.2655488, 0.2936428, 0.3185458, 0.3568067, 0.3996378, 0.4805472, 0.5695484, 0.7299712, 0.8995453", \
          "0.123507, 0.1316822, 0.1390095, 0.1519589, 0.1731792, 0.1905584, 0.2054382, 0.2305935, 0.2515632, 0.276477, 0.2980087, 0.3290687, 0.3563169, 0.3964372, 0.4351107, 0.5093072, 0.5926906, 0.7446617, 0.9075867", \
          "0.1502685, 0.1599088, 0.1686, 0.183932, 0.2091377, 0.2298943, 0.2477379, 0.2778111, 0.30296, 0.3326891, 0.358302, 0.3949572, 0.4265511, 0.4729875, 0.5140529, 0.5780827, 0.6510055, 0.7877991, 0.9381912", \
          "0.1753479, 0.1862739, 0.1961791, 0.2136649, 0.2424868, 0.2661543, 0.2865865, 0.3211864, 0.3499979, 0.3843107, 0.413773, 0.4554521, 0.4918322, 0.5439479, 0.589893, 0.6570563, 0.720955, 0.8445078, 0.9832735", \
          "0.19925, 0.2113266, 0.2222746, 0.2416433, 0.2738058, 0.3002762, 0.3231386, 0.3616639, 0.3939208, 0.4324756, 0.4655593, 0.5124094, 0.5528232, 0.6107295, 0.6613271, 0.7346549, 0.7994379, 0.9111575, 1.038936", \
          "0.2446174, 0.2585676, 0.2713603, 0.2942232, 0.3321534, 0.3635911, 0.390748, 0.4367476, 0.4752424, 0.5211555, 0.5610211, 0.6172441, 0.665444, 0.7346414, 0.793988, 0.8798489, 0.9546187, 1.064359, 1.173166" \
        );
      }
    }
  }
  pin (A) {
    direction : input;
    capacitance : 0.003680507;
    rise_capacitance : 0.003604403;
    fall_capacitance : 0.003680507;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0025185, 0.0025813, 0.0026785, 0.0027555, 0.0028296, 0.002889, 0.002947, 0.0030036, 0.0030583, 0.0031139");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0024212, 0.002478, 0.002549, 0.0026174, 0.0027254, 0.0028663, 0.0030472, 0.0031709, 0.0032201, 0.0032583");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0027117, 0.0029062, 0.0034288, 0.0042523, 0.0052112, 0.0052341, 0.0051873, 0.0051225, 0.0050533, 0.0049791");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.002716, 0.0029545, 0.0035746, 0.0042286, 0.0052359, 0.0055886, 0.0053343, 0.0051343, 0.0050555, 0.0049932");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0076578, 0.0072092, 0.0061824, 0.0047553, 0.0031324, 0.0029501, 0.0028759, 0.0028332, 0.0028032, 0.002779");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0082757, 0.0077757, 0.0066681, 0.0055162, 0.0037348, 0.0028534, 0.0027825, 0.0027729, 0.0027677, 0.0027646");
      }
    }
  }
  pin (B) {
    direction : input;
    capacitance : 0.003749016;
    rise_capacitance : 0.003749016;
    fall_capacitance : 0.003748795;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0020919, 0.0022709, 0.0025404, 0.0027155, 0.0028559, 0.0029553, 0.0030477, 0.0031393, 0.0032331, 0.0033347");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0022486, 0.0023947, 0.0025409, 0.0026237, 0.002695, 0.0027499, 0.0028041, 0.0028601, 0.0029181, 0.0029809");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0028539, 0.0033251, 0.0043445, 0.0057212, 0.0059794, 0.005827, 0.0056794, 0.0055301, 0.0053759, 0.0052077");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0023266, 0.0025021, 0.0030726, 0.0040644, 0.0056302, 0.0059885, 0.0059396, 0.0058632, 0.0057759, 0.0056767");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0092342, 0.0080802, 0.0058774, 0.0033743, 0.0026356, 0.0026152, 0.0026047, 0.002599, 0.0025958, 0.0025939");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0096331, 0.0090043, 0.0077827, 0.0060882, 0.0035604, 0.0028854, 0.0028229, 0.0027971, 0.0027828, 0.0027743");
      }
    }
  }
}

/* written by unwound-rc characterise: sg13g2_dllrq_1 at fast_1p32V_m40C */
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
      cell_rise (delay_template_11x9) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.1204271, 0.1347356, 0.1460179, 0.1666666, 0.1943824, 0.2396992, 0.3152865, 0.4411266, 0.6507586", \
          "0.1346743, 0.1489828, 0.160265, 0.1809124, 0.2086296, 0.253939, 0.32954, 0.4553734, 0.665003", \
          "0.144998, 0.1593067, 0.1705886, 0.1912376, 0.2189532, 0.2642693, 0.3398541, 0.4657017, 0.6753121", \
          "0.1600679, 0.1743789, 0.1856622, 0.2063095, 0.2340269, 0.2793411, 0.3549194, 0.4807698, 0.690406", \
          "0.181839, 0.1961506, 0.2074328, 0.228082, 0.2557979, 0.3011004, 0.376694, 0.5025271, 0.7121336", \
          "0.1986964, 0.2130111, 0.2242934, 0.2449429, 0.2726597, 0.3179781, 0.3935728, 0.5194032, 0.7290424", \
          "0.2129144, 0.2272339, 0.2385175, 0.2591671, 0.2868857, 0.3322053, 0.4077909, 0.5336108, 0.7432358", \
          "0.2366686, 0.2510016, 0.2622885, 0.2829416, 0.3106617, 0.3559832, 0.4315874, 0.5574305, 0.7670511", \
          "0.2565698, 0.2709219, 0.2822137, 0.3028705, 0.3305935, 0.3759216, 0.4515264, 0.5773677, 0.7869901", \
          "0.289658, 0.3040546, 0.3153589, 0.3360285, 0.3637614, 0.4090888, 0.4847019, 0.610522, 0.8201865", \
          "0.3173217, 0.3317629, 0.3430794, 0.3637611, 0.3915015, 0.4368387, 0.5124535, 0.6383025, 0.8479454" \
        );
      }
      rise_transition (delay_template_11x9) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.01416418, 0.02724094, 0.04042551, 0.06776336, 0.1069278, 0.1725908, 0.2831516, 0.4676738, 0.775661", \
          "0.01416477, 0.02724069, 0.04042436, 0.06776804, 0.1069303, 0.1725564, 0.2831426, 0.4676778, 0.7756722", \
          "0.01416571, 0.02724032, 0.04042564, 0.0677682, 0.1069326, 0.1725874, 0.283171, 0.4676255, 0.7756889", \
          "0.01417262, 0.02724819, 0.04042377, 0.06777007, 0.1069329, 0.1725886, 0.2831734, 0.4677078, 0.7756535", \
          "0.01417996, 0.02725258, 0.0404332, 0.06778209, 0.1069265, 0.1725685, 0.2831721, 0.4677693, 0.7755828", \
          "0.01419558, 0.02726232, 0.04044125, 0.0677872, 0.1069337, 0.172553, 0.283151, 0.4675285, 0.7750975", \
          "0.01421792, 0.02727775, 0.04045238, 0.06778331, 0.1069401, 0.1725913, 0.2831217, 0.4677499, 0.775667", \
          "0.0142746, 0.02731969, 0.04048306, 0.06781143, 0.1069522, 0.1725849, 0.2830927, 0.4675147, 0.7756397", \
          "0.01434436, 0.02736926, 0.04051584, 0.06782035, 0.1069433, 0.1726045, 0.283085, 0.4676414, 0.7755889", \
          "0.0144942, 0.02747635, 0.04060226, 0.06786896, 0.1069929, 0.1726107, 0.2831292, 0.4677791, 0.7756115", \
          "0.01464057, 0.02758169, 0.0406751, 0.06793671, 0.1070281, 0.1726318, 0.2830891, 0.4676299, 0.775183" \
        );
      }
      cell_fall (delay_template_11x9) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.1071662, 0.1190557, 0.1284264, 0.1455926, 0.1687072, 0.2065765, 0.2698206, 0.375114, 0.5505641", \
          "0.1210112, 0.1329006, 0.1422712, 0.1594373, 0.1825497, 0.2204257, 0.2836635, 0.3889636, 0.564404", \
          "0.1307991, 0.1426886, 0.1520591, 0.1692258, 0.1923404, 0.2302155, 0.2934631, 0.3987469, 0.5741934", \
          "0.1444267, 0.1563183, 0.1656902, 0.1828582, 0.2059725, 0.2438504, 0.3070981, 0.4124027, 0.5878331", \
          "0.1630509, 0.1749451, 0.1843176, 0.201487, 0.224605, 0.2624829, 0.3257127, 0.4310215, 0.6064918", \
          "0.176655, 0.1885537, 0.1979283, 0.2151009, 0.2382208, 0.2761013, 0.3393475, 0.4446234, 0.620081", \
          "0.1875751, 0.1994803, 0.2088578, 0.2260342, 0.2491553, 0.287035, 0.3502723, 0.4555859, 0.6310161", \
          "0.2046786, 0.2166003, 0.225985, 0.2431687, 0.2662922, 0.3041797, 0.3674287, 0.472743, 0.6481868", \
          "0.2178915, 0.2298332, 0.2392257, 0.2564171, 0.2795483, 0.3174268, 0.3806763, 0.4859909, 0.6614328", \
          "0.2375469, 0.2495339, 0.2589442, 0.2761526, 0.29929, 0.3371787, 0.4004267, 0.5057409, 0.681219", \
          "0.2517069, 0.2637445, 0.2731736, 0.2903991, 0.3135454, 0.3514396, 0.4146967, 0.5199982, 0.6954576" \
        );
      }
      fall_transition (delay_template_11x9) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.01082259, 0.02135435, 0.03190943, 0.05371823, 0.08487723, 0.1370783, 0.2248723, 0.3713521, 0.6155141", \
          "0.01082313, 0.02135501, 0.03190932, 0.05371821, 0.08488425, 0.1370792, 0.224881, 0.3713539, 0.6154692", \
          "0.01082613, 0.02135685, 0.0319115, 0.05371757, 0.08487947, 0.1370817, 0.2248904, 0.3713503, 0.6154691", \
          "0.01083646, 0.0213648, 0.03191955, 0.05372393, 0.08488672, 0.1370779, 0.2248897, 0.371332, 0.6155128", \
          "0.01085138, 0.0213761, 0.03192704, 0.05372648, 0.08488447, 0.1370772, 0.224875, 0.3713426, 0.6154873", \
          "0.01087314, 0.02139154, 0.03193842, 0.05373326, 0.08488516, 0.1370803, 0.2248596, 0.3713277, 0.6155066", \
          "0.01089983, 0.02141172, 0.03195258, 0.05373552, 0.08489113, 0.1370835, 0.2248671, 0.3713253, 0.6154813", \
          "0.01096051, 0.02145612, 0.03198455, 0.05375672, 0.08490379, 0.1370907, 0.2248756, 0.3713679, 0.6154643", \
          "0.01102778, 0.02150713, 0.03202142, 0.0537791, 0.08490809, 0.1370847, 0.2248833, 0.3713637, 0.6155167", \
          "0.01117163, 0.02161303, 0.03209848, 0.05382365, 0.08493426, 0.1370973, 0.2248702, 0.3713587, 0.6155153", \
          "0.01132202, 0.02172597, 0.03217962, 0.05387157, 0.08496042, 0.1371032, 0.2248939, 0.3713518, 0.6154857" \
        );
      }
    }
    timing () {
      related_pin : "GATE_N";
      timing_sense : non_unate;
      timing_type : falling_edge;
      cell_rise (delay_template_12x9) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.1308151, 0.1452935, 0.1566026, 0.177261, 0.2049752, 0.2502906, 0.3258855, 0.4517163, 0.6613143", \
          "0.1459678, 0.1604462, 0.1717548, 0.1924137, 0.2201261, 0.2654327, 0.3410238, 0.4668761, 0.6765141", \
          "0.157865, 0.1723435, 0.1836527, 0.2043111, 0.2320241, 0.2773405, 0.3529226, 0.4787665, 0.6884108", \
          "0.1747748, 0.189253, 0.2005618, 0.2212207, 0.2489364, 0.2942471, 0.3698366, 0.495678, 0.7052785", \
          "0.1876703, 0.2021498, 0.2134592, 0.2341176, 0.2618305, 0.3071496, 0.3827448, 0.5085797, 0.7181788", \
          "0.1984026, 0.2128826, 0.2241925, 0.2448516, 0.2725657, 0.317878, 0.3934779, 0.5192877, 0.7289495", \
          "0.2161715, 0.2306522, 0.2419625, 0.2626217, 0.2903364, 0.3356493, 0.4112237, 0.5370567, 0.7467066", \
          "0.2309183, 0.2453997, 0.2567107, 0.2773691, 0.3050859, 0.3504003, 0.4259761, 0.5517908, 0.7614354", \
          "0.2552619, 0.2697458, 0.2810564, 0.3017162, 0.3294281, 0.3747464, 0.450325, 0.5761755, 0.7857879", \
          "0.2755198, 0.2900058, 0.3013169, 0.3219755, 0.3496926, 0.3950057, 0.4705955, 0.5964045, 0.8060641", \
          "0.309178, 0.3236669, 0.3349771, 0.3556339, 0.3833514, 0.4286673, 0.5042594, 0.6300925, 0.8397256", \
          "0.3374127, 0.3519047, 0.3632143, 0.3838695, 0.4115836, 0.4569032, 0.5324968, 0.6583355, 0.8679284" \
        );
      }
      rise_transition (delay_template_12x9) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.01440015, 0.02741081, 0.04051322, 0.06780878, 0.1069423, 0.172591, 0.2831214, 0.4677072, 0.7754435", \
          "0.01440003, 0.02741058, 0.04051468, 0.06780878, 0.1069362, 0.1725608, 0.2831706, 0.4676281, 0.7754525", \
          "0.01439964, 0.02741187, 0.04051339, 0.06780986, 0.1069386, 0.172591, 0.2831686, 0.4677032, 0.775475", \
          "0.01439592, 0.02740981, 0.04051407, 0.06780997, 0.1069451, 0.1725838, 0.2831704, 0.4676804, 0.775669", \
          "0.01439913, 0.02741091, 0.04051701, 0.06779954, 0.1069267, 0.1725942, 0.2831227, 0.4676183, 0.77536", \
          "0.01439916, 0.02740907, 0.04050921, 0.0677991, 0.1069383, 0.172581, 0.283078, 0.4677757, 0.7752177", \
          "0.01439921, 0.02740946, 0.04051389, 0.06780917, 0.1069448, 0.1725674, 0.283158, 0.4677372, 0.7756123", \
          "0.01439874, 0.02741034, 0.04051314, 0.0677966, 0.1069444, 0.1725963, 0.2830665, 0.4676586, 0.7756782", \
          "0.01439937, 0.02740953, 0.04051242, 0.06781123, 0.1069336, 0.17259, 0.2831707, 0.4675292, 0.7751095", \
          "0.01439954, 0.02741157, 0.04051596, 0.06781087, 0.1069457, 0.1725858, 0.2831439, 0.4677803, 0.7748963", \
          "0.01439912, 0.02741182, 0.04051444, 0.06780051, 0.1069383, 0.1725992, 0.2831505, 0.4676805, 0.7756565", \
          "0.01440018, 0.02741325, 0.04051415, 0.06780543, 0.1069267, 0.1725991, 0.2831078, 0.4675376, 0.7753812" \
        );
      }
      cell_fall (delay_template_12x9) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.1018589, 0.1138832, 0.1232749, 0.1404484, 0.1635633, 0.2014365, 0.2646776, 0.3699742, 0.5454413", \
          "0.1169201, 0.1289444, 0.1383357, 0.1555104, 0.1786251, 0.2164976, 0.2797419, 0.3850361, 0.5604745", \
          "0.1298252, 0.1418482, 0.1512391, 0.1684148, 0.1915295, 0.2294078, 0.2926469, 0.3979578, 0.5733869", \
          "0.1491191, 0.1611463, 0.1705404, 0.1877213, 0.2108411, 0.248719, 0.3119636, 0.4172651, 0.5926882", \
          "0.1641109, 0.1761433, 0.1855387, 0.2027231, 0.2258416, 0.2637255, 0.326977, 0.4322742, 0.6077065", \
          "0.1767531, 0.188792, 0.1981901, 0.2153786, 0.2385057, 0.2763806, 0.3396262, 0.4449371, 0.6203884", \
          "0.1979421, 0.209997, 0.2194017, 0.2365982, 0.2597306, 0.297621, 0.3608737, 0.4661543, 0.6416182", \
          "0.2156914, 0.2277657, 0.2371777, 0.2543832, 0.2775204, 0.3154075, 0.3786702, 0.4839928, 0.6594073", \
          "0.2451526, 0.257271, 0.2666989, 0.28392, 0.3070665, 0.344965, 0.4082308, 0.5135447, 0.6890037", \
          "0.2697199, 0.2818888, 0.2913345, 0.3085712, 0.3317266, 0.3696346, 0.4328955, 0.5382118, 0.7136654", \
          "0.3104418, 0.3227357, 0.3322224, 0.3494908, 0.3726607, 0.4105725, 0.4738452, 0.5791595, 0.7546291", \
          "0.3443604, 0.3568091, 0.3663462, 0.3836511, 0.4068348, 0.4447487, 0.5080196, 0.613333, 0.7888049" \
        );
      }
      fall_transition (delay_template_12x9) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.01109783, 0.02148781, 0.03198103, 0.05374417, 0.08488711, 0.1370829, 0.2248856, 0.3713349, 0.6154883", \
          "0.01109973, 0.02148816, 0.03198003, 0.05374279, 0.08488358, 0.1370811, 0.2248702, 0.3713209, 0.6154646", \
          "0.01110763, 0.02149444, 0.03198461, 0.05374462, 0.08489198, 0.1370825, 0.2248825, 0.3713758, 0.6154525", \
          "0.01114475, 0.02152483, 0.03200812, 0.05375785, 0.08489661, 0.1370829, 0.2248861, 0.3713431, 0.6155012", \
          "0.01118157, 0.02154972, 0.03202315, 0.05376039, 0.08489515, 0.1370848, 0.2248908, 0.3713416, 0.6155211", \
          "0.01121853, 0.02157669, 0.03204228, 0.05377391, 0.08489935, 0.1370812, 0.2248678, 0.3713628, 0.6155398", \
          "0.01129614, 0.02163309, 0.03208163, 0.05379509, 0.08491377, 0.1370843, 0.2248794, 0.3713278, 0.6155026", \
          "0.01137763, 0.02169155, 0.03212226, 0.05381583, 0.08492379, 0.1370954, 0.2248704, 0.3713601, 0.6154989", \
          "0.01154579, 0.02181054, 0.03220491, 0.05386064, 0.08494894, 0.1371002, 0.224873, 0.3713759, 0.6154911", \
          "0.01172181, 0.02193339, 0.03229385, 0.0539106, 0.08497115, 0.1371129, 0.2248802, 0.3713266, 0.6154479", \
          "0.01210948, 0.02220227, 0.03248558, 0.05401686, 0.08502357, 0.137125, 0.2248976, 0.3713485, 0.6155396", \
          "0.01254339, 0.02251088, 0.03270658, 0.0541383, 0.08508161, 0.1371446, 0.2248711, 0.3713423, 0.6155152" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_sense : positive_unate;
      timing_type : clear;
      cell_fall (delay_template_15x14) {
        index_1 ("0.0186, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038, 0.0066, 0.0094, 0.0122, 0.015, 0.0178, 0.0234, 0.0312, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.04278382, 0.04934094, 0.05484813, 0.05991195, 0.06471291, 0.06936786, 0.07393624, 0.08292412, 0.0951517, 0.1070625, 0.1452562, 0.2083856, 0.3136088, 0.4889937", \
          "0.05816353, 0.06463235, 0.07014202, 0.07520474, 0.08001506, 0.08468244, 0.08926401, 0.09827305, 0.1105085, 0.1224215, 0.1606305, 0.2237961, 0.3290372, 0.5044356", \
          "0.06512169, 0.07171671, 0.07726204, 0.08233993, 0.08715787, 0.09182986, 0.09641443, 0.1054246, 0.1176491, 0.1295525, 0.1677545, 0.2309288, 0.3361815, 0.5115801", \
          "0.07107271, 0.07793014, 0.08366062, 0.08880574, 0.09365135, 0.098335, 0.1029246, 0.1119311, 0.1241358, 0.1360221, 0.1742064, 0.2373853, 0.3426426, 0.5180449", \
          "0.08098624, 0.08829214, 0.09433095, 0.09967829, 0.1046742, 0.1094696, 0.1141449, 0.1232077, 0.1353739, 0.1472165, 0.1853424, 0.2485088, 0.3537648, 0.5291749", \
          "0.08920651, 0.09699099, 0.1032976, 0.1088157, 0.1139291, 0.1188098, 0.1235462, 0.1327133, 0.1449524, 0.1567874, 0.1948436, 0.2579929, 0.363241, 0.5386353", \
          "0.1026074, 0.1113019, 0.1181202, 0.1239785, 0.1293319, 0.1343893, 0.1392539, 0.1485466, 0.160794, 0.1726149, 0.2106937, 0.2737947, 0.3789957, 0.5544027", \
          "0.1134387, 0.1229684, 0.1302562, 0.1364435, 0.1420368, 0.1472733, 0.1522639, 0.1616689, 0.173912, 0.1856882, 0.2236632, 0.2868273, 0.3920256, 0.5673978", \
          "0.1308528, 0.1417161, 0.1498173, 0.1566123, 0.1626674, 0.1682516, 0.173477, 0.1830642, 0.1952725, 0.2069587, 0.2447487, 0.3078087, 0.413079, 0.5884188", \
          "0.1449929, 0.1567115, 0.1654829, 0.1728107, 0.1792875, 0.185186, 0.1906104, 0.2003245, 0.2124783, 0.2240801, 0.2617077, 0.3246706, 0.4298888, 0.6053183", \
          "0.1673219, 0.1803241, 0.1901478, 0.1983542, 0.2055446, 0.2119499, 0.2176603, 0.2274979, 0.239522, 0.2509783, 0.2883373, 0.3511242, 0.4562201, 0.6316714", \
          "0.1849119, 0.1988781, 0.2095195, 0.2184315, 0.2261898, 0.2329613, 0.2388413, 0.2486964, 0.2605863, 0.2719202, 0.3090545, 0.3725589, 0.478456, 0.6542617", \
          "0.1995277, 0.2142802, 0.2255954, 0.2350929, 0.2433023, 0.2503361, 0.2563125, 0.266133, 0.2778929, 0.289119, 0.3279916, 0.3925828, 0.4989887, 0.6750331", \
          "0.2120623, 0.2274798, 0.2393755, 0.2493692, 0.2579381, 0.2651572, 0.2711814, 0.2809423, 0.2925796, 0.3045573, 0.3452045, 0.4103642, 0.517376, 0.6938995", \
          "0.2327996, 0.249315, 0.2621764, 0.2729644, 0.2820463, 0.2894738, 0.2955116, 0.3051203, 0.3183084, 0.3325012, 0.3747317, 0.4410895, 0.5494772, 0.7274592" \
        );
      }
      fall_transition (delay_template_15x14) {
        index_1 ("0.0186, 0.0576, 0.0771, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038, 0.0066, 0.0094, 0.0122, 0.015, 0.0178, 0.0234, 0.0312, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.01093473, 0.01669058, 0.02226095, 0.02787567, 0.0335653, 0.03927873, 0.04494842, 0.05615247, 0.07156596, 0.0869336, 0.1380284, 0.2250363, 0.3714882, 0.6156515", \
          "0.01117586, 0.01687652, 0.02239768, 0.02797498, 0.03363523, 0.03931583, 0.04495832, 0.05612049, 0.07150698, 0.08686494, 0.137961, 0.225041, 0.3715025, 0.6156467", \
          "0.01203734, 0.01743302, 0.02276124, 0.02822684, 0.03381526, 0.03944083, 0.04503792, 0.05614258, 0.07148487, 0.08682203, 0.1379035, 0.2250381, 0.3715155, 0.6156502", \
          "0.01294995, 0.01831599, 0.02349664, 0.02881365, 0.03427173, 0.03978099, 0.04527853, 0.05625276, 0.07150415, 0.08679933, 0.1378422, 0.2250529, 0.3715143, 0.6155935", \
          "0.01458978, 0.01992351, 0.02502243, 0.03023569, 0.03554168, 0.04086592, 0.04620001, 0.0569047, 0.07188557, 0.08699804, 0.1377804, 0.2250952, 0.3715231, 0.615599", \
          "0.01607455, 0.02142889, 0.02643258, 0.0315326, 0.0367421, 0.04197209, 0.04720495, 0.05767915, 0.07242484, 0.08738362, 0.137881, 0.2251722, 0.3715422, 0.6156616", \
          "0.01868261, 0.02418928, 0.02910744, 0.03404685, 0.03903696, 0.04400672, 0.04898393, 0.05906369, 0.07342806, 0.08812581, 0.1383507, 0.2256153, 0.3716767, 0.6156818", \
          "0.02093534, 0.02665281, 0.03157538, 0.03641791, 0.04121566, 0.04594426, 0.05067761, 0.06034114, 0.07428422, 0.088689, 0.1388944, 0.2260331, 0.3720116, 0.6157303", \
          "0.02477123, 0.03090585, 0.03597776, 0.04073342, 0.04520168, 0.04948595, 0.05377898, 0.06268441, 0.07583669, 0.0896679, 0.13968, 0.2267095, 0.3725926, 0.6162478", \
          "0.02801583, 0.03450827, 0.03978897, 0.04450745, 0.04868374, 0.05257858, 0.05648604, 0.06472728, 0.0771754, 0.09083332, 0.1406542, 0.2272137, 0.3730943, 0.6166589", \
          "0.03344705, 0.04050777, 0.04617681, 0.05079648, 0.05442459, 0.05765564, 0.06092347, 0.06805991, 0.08087908, 0.09460975, 0.1431323, 0.228671, 0.3740563, 0.6174446", \
          "0.03801916, 0.0455293, 0.0514875, 0.0559115, 0.05902117, 0.06169657, 0.06444639, 0.0728539, 0.08536085, 0.09862619, 0.1460804, 0.2307167, 0.3753614, 0.6183487", \
          "0.0420523, 0.04993587, 0.05607701, 0.06022995, 0.06285226, 0.0652647, 0.06937531, 0.07769891, 0.08984107, 0.1027359, 0.1492631, 0.2331461, 0.3772124, 0.6195467", \
          "0.04571282, 0.0539099, 0.06013641, 0.06396889, 0.06614168, 0.069982, 0.07413188, 0.08237266, 0.09427391, 0.106867, 0.1525628, 0.2358228, 0.3794426, 0.6211375", \
          "0.05223888, 0.06094307, 0.06708516, 0.07021433, 0.07415894, 0.07868554, 0.08298008, 0.09127182, 0.102906, 0.1150764, 0.1594017, 0.2415331, 0.3846004, 0.625517" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_sense : positive_unate;
      timing_type : preset;
      cell_rise (delay_template_12x10) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.05502457, 0.06287704, 0.06927265, 0.08054278, 0.1011622, 0.1288461, 0.1741258, 0.2497038, 0.3754991, 0.5851514", \
          "0.06621161, 0.0740097, 0.0803711, 0.0916119, 0.1122274, 0.1399306, 0.1852449, 0.260838, 0.3866737, 0.5962898", \
          "0.07617155, 0.08421992, 0.09065831, 0.1019372, 0.1225688, 0.1502851, 0.195609, 0.2712257, 0.3970608, 0.6067154", \
          "0.09144389, 0.1001115, 0.1069302, 0.1186371, 0.1396297, 0.167502, 0.2128376, 0.2884491, 0.4143155, 0.6239618", \
          "0.1035017, 0.1127969, 0.1199774, 0.1320509, 0.153272, 0.1812617, 0.2268041, 0.3024156, 0.4282616, 0.6378924", \
          "0.1136572, 0.1235558, 0.1311108, 0.1435818, 0.1650708, 0.1931195, 0.2386668, 0.3144377, 0.4402657, 0.6499086", \
          "0.1306801, 0.1416588, 0.14996, 0.1633012, 0.1854638, 0.213725, 0.2592704, 0.3350805, 0.4610689, 0.6706773", \
          "0.145024, 0.1569018, 0.1658873, 0.1801204, 0.2030835, 0.2317053, 0.277368, 0.3531482, 0.4791967, 0.6888412", \
          "0.1689045, 0.1821839, 0.1923182, 0.2082232, 0.232921, 0.2625042, 0.3087697, 0.3848273, 0.5108501, 0.7206872", \
          "0.1886417, 0.2029987, 0.214059, 0.2314374, 0.257897, 0.2885804, 0.3356392, 0.4123963, 0.5388038, 0.7486404", \
          "0.2207623, 0.2367517, 0.2492569, 0.2690677, 0.2988631, 0.331932, 0.3807567, 0.4592142, 0.5874132, 0.7981144", \
          "0.2469733, 0.2642007, 0.277823, 0.2995814, 0.3323486, 0.3678926, 0.4186349, 0.4988102, 0.6291417, 0.8419815" \
        );
      }
      rise_transition (delay_template_12x10) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.01373014, 0.02041542, 0.0269341, 0.04021294, 0.06766273, 0.1068786, 0.1725379, 0.2831057, 0.4677768, 0.775115", \
          "0.01372508, 0.02043415, 0.02696049, 0.04022644, 0.06765632, 0.1068627, 0.1725692, 0.2831093, 0.4675618, 0.775678", \
          "0.01468637, 0.02118989, 0.02752684, 0.04053938, 0.06778087, 0.1069142, 0.1725657, 0.2830899, 0.4677281, 0.7751328", \
          "0.01664805, 0.02322188, 0.02944992, 0.04217893, 0.06887858, 0.1075002, 0.1727896, 0.2831766, 0.4675067, 0.7755662", \
          "0.01860822, 0.02523979, 0.03132712, 0.04367473, 0.06989474, 0.1082429, 0.1732819, 0.2834198, 0.4676638, 0.7756983", \
          "0.02047271, 0.02723608, 0.03323672, 0.04525376, 0.0708901, 0.108868, 0.1737125, 0.2836501, 0.4679639, 0.7749708", \
          "0.02385336, 0.03101159, 0.03702242, 0.04859146, 0.07317683, 0.1101887, 0.1744301, 0.2841861, 0.4683146, 0.7759205", \
          "0.02680187, 0.03440079, 0.0405736, 0.05195858, 0.07576672, 0.111919, 0.1753054, 0.2847114, 0.4684716, 0.7761057", \
          "0.03181933, 0.04020643, 0.04686736, 0.0583862, 0.08123797, 0.1160372, 0.1780174, 0.2862125, 0.4696369, 0.7760665", \
          "0.03612529, 0.04515591, 0.05233285, 0.06429948, 0.08672974, 0.1205529, 0.1814882, 0.2886785, 0.4710779, 0.7769362", \
          "0.04355741, 0.05356582, 0.06163755, 0.0747758, 0.09731566, 0.1298498, 0.1891766, 0.295158, 0.476018, 0.7806982", \
          "0.05006504, 0.06078105, 0.06956824, 0.08386614, 0.1072167, 0.1390902, 0.1970983, 0.3021373, 0.4828986, 0.7861514" \
        );
      }
    }
  }
  pin (D) {
    direction : input;
    capacitance : 0.00295303;
    rise_capacitance : 0.00295302;
    fall_capacitance : 0.00295303;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0019901, 0.0020627, 0.0021581, 0.0022235, 0.0022852, 0.0023339, 0.0023807, 0.0024264, 0.00247, 0.0025137");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.001962, 0.0020276, 0.0021088, 0.0021671, 0.0022269, 0.0022795, 0.0023372, 0.0024021, 0.0024737, 0.0025535");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0023149, 0.0025655, 0.0032458, 0.0040245, 0.0046224, 0.0045969, 0.0045287, 0.0044547, 0.0043828, 0.0043106");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0022725, 0.0024886, 0.0031301, 0.0038913, 0.0045775, 0.0046008, 0.0045165, 0.004411, 0.0042933, 0.004161");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0063177, 0.0057605, 0.0045012, 0.0031695, 0.0021182, 0.0020344, 0.0020191, 0.0020155, 0.0020139, 0.002013");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0064516, 0.0059634, 0.0047979, 0.0035103, 0.0023311, 0.0021643, 0.0021459, 0.0021416, 0.0021389, 0.0021374");
      }
    }
  }
  pin (GATE_N) {
    direction : input;
    clock : true;
    capacitance : 0.003402284;
    rise_capacitance : 0.003402284;
    fall_capacitance : 0.003402258;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0022485, 0.0023183, 0.0024191, 0.0024972, 0.0025778, 0.0026472, 0.0027205, 0.0027991, 0.0028828, 0.0029743");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0023328, 0.0024039, 0.0024855, 0.0025403, 0.0025925, 0.0026345, 0.0026758, 0.002717, 0.0027575, 0.0027992");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0026809, 0.0029728, 0.0037675, 0.0047452, 0.0054125, 0.0053301, 0.0051976, 0.0050677, 0.0049293, 0.0047774");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0025754, 0.0027479, 0.0032747, 0.0040066, 0.00466, 0.0052771, 0.0052887, 0.0052238, 0.0051577, 0.0050891");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0073689, 0.0067564, 0.0053123, 0.0036502, 0.0024476, 0.0023973, 0.0024122, 0.0024095, 0.0024079, 0.002407");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0073167, 0.0068802, 0.0058856, 0.0046506, 0.0035393, 0.0025084, 0.0023871, 0.0023815, 0.0023785, 0.0023766");
      }
    }
  }
  pin (RESET_B) {
    direction : input;
    capacitance : 0.003664586;
    rise_capacitance : 0.003664586;
    fall_capacitance : 0.00360129;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0024983, 0.0025532, 0.0026562, 0.0027816, 0.0029849, 0.0031387, 0.0032113, 0.0032538, 0.003286, 0.003316");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0025386, 0.0025955, 0.0026672, 0.0027239, 0.0027839, 0.0028356, 0.002889, 0.0029443, 0.0030013, 0.003063");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0030666, 0.0035751, 0.0041408, 0.0044757, 0.004798, 0.0052111, 0.0051428, 0.0050746, 0.0050219, 0.0049723");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0027885, 0.0029367, 0.0033837, 0.0040487, 0.0047177, 0.0053089, 0.0052821, 0.0052106, 0.0051318, 0.0050426");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.007477, 0.0065772, 0.0054711, 0.0046553, 0.0036633, 0.0026591, 0.0025796, 0.0025751, 0.002573, 0.0025719");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0074773, 0.0071128, 0.0062629, 0.0051237, 0.0039699, 0.0029541, 0.0028613, 0.0028309, 0.0028078, 0.0027894");
      }
    }
  }
  latch (IQ, IQN) {
    clear : "!RESET_B";
    data_in : "D";
    enable : "!GATE_N";
  }
}

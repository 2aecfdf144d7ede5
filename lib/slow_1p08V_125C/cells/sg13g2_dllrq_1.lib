/* written by unwound-rc characterise: sg13g2_dllrq_1 at slow_1p08V_125C */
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
      cell_rise (delay_template_10x9) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.2816582, 0.3147749, 0.3415686, 0.3916526, 0.459691, 0.5714117, 0.7580134, 1.068725, 1.586482", \
          "0.3162508, 0.349367, 0.3761605, 0.4262442, 0.4942872, 0.6060011, 0.7926186, 1.103358, 1.620971", \
          "0.3465679, 0.3796848, 0.4064778, 0.456561, 0.5246007, 0.6363206, 0.8228881, 1.133647, 1.651378", \
          "0.3923104, 0.4254279, 0.45222, 0.5023016, 0.5703375, 0.6820637, 0.8686398, 1.179395, 1.697091", \
          "0.4277743, 0.4608959, 0.4876903, 0.537773, 0.6058053, 0.7175262, 0.9041357, 1.214888, 1.732491", \
          "0.4575931, 0.4907142, 0.5175074, 0.5675867, 0.6356385, 0.747348, 0.9339291, 1.244698, 1.762319", \
          "0.5072254, 0.5403499, 0.5671424, 0.6172207, 0.6852739, 0.7969647, 0.9835434, 1.294334, 1.811975", \
          "0.5487044, 0.5818334, 0.6086283, 0.6587051, 0.7267534, 0.8384748, 1.025058, 1.335798, 1.853555", \
          "0.6175421, 0.6506891, 0.6774842, 0.7275662, 0.7956101, 0.9073356, 1.093924, 1.404713, 1.922414", \
          "0.6748302, 0.7080064, 0.7348083, 0.7848897, 0.8529514, 0.9646891, 1.151304, 1.462061, 1.979806" \
        );
      }
      rise_transition (delay_template_10x9) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.03220225, 0.063288, 0.09538377, 0.1620602, 0.2571842, 0.4160016, 0.6828042, 1.127557, 1.869107", \
          "0.03220245, 0.06329242, 0.09538579, 0.1620481, 0.2572068, 0.4160852, 0.6829316, 1.127658, 1.869266", \
          "0.03220222, 0.0632936, 0.09538457, 0.1620534, 0.2572064, 0.416003, 0.6826969, 1.127803, 1.869234", \
          "0.03220837, 0.06329663, 0.09538721, 0.1620511, 0.2571955, 0.416097, 0.6827832, 1.127819, 1.869357", \
          "0.03221868, 0.06330815, 0.09539225, 0.1620662, 0.2571999, 0.4159506, 0.6828149, 1.127748, 1.869318", \
          "0.03222501, 0.06330626, 0.09539245, 0.1620731, 0.2571588, 0.4159796, 0.6826466, 1.127866, 1.869337", \
          "0.0322423, 0.06331373, 0.09540063, 0.1620809, 0.2571479, 0.4160683, 0.6826626, 1.127836, 1.869352", \
          "0.03226687, 0.06333742, 0.09540091, 0.1620869, 0.2572145, 0.4159299, 0.6829328, 1.127773, 1.869262", \
          "0.03234603, 0.06338062, 0.09544905, 0.1620995, 0.2572217, 0.4160743, 0.6826816, 1.12784, 1.869437", \
          "0.0324582, 0.06345943, 0.09548744, 0.1621166, 0.2571637, 0.416086, 0.6829525, 1.127432, 1.86899" \
        );
      }
      cell_fall (delay_template_10x9) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.248853, 0.277135, 0.2999259, 0.3423844, 0.4000938, 0.4949327, 0.6534481, 0.9174342, 1.357229", \
          "0.2827706, 0.3110524, 0.3338424, 0.3763015, 0.4340109, 0.528859, 0.6873563, 0.9513573, 1.391237", \
          "0.3124932, 0.3407744, 0.3635643, 0.4060201, 0.4637307, 0.5585741, 0.7170959, 0.9810812, 1.420984", \
          "0.3562188, 0.3845014, 0.4072915, 0.4497481, 0.5074636, 0.602311, 0.7608241, 1.024817, 1.464718", \
          "0.388886, 0.4171711, 0.4399628, 0.4824241, 0.5401397, 0.634987, 0.7934905, 1.05751, 1.497397", \
          "0.4156505, 0.4439377, 0.4667294, 0.5091927, 0.5668924, 0.6617543, 0.8202595, 1.084293, 1.524157", \
          "0.4587511, 0.4870431, 0.5098379, 0.5523035, 0.6100183, 0.7048583, 0.8633486, 1.127365, 1.567226", \
          "0.4933934, 0.5216893, 0.5444862, 0.5869567, 0.6446789, 0.7395216, 0.8980273, 1.161993, 1.601817", \
          "0.5481729, 0.5764873, 0.5992918, 0.6417724, 0.6995033, 0.7943605, 0.9528719, 1.216878, 1.656676", \
          "0.5912069, 0.6195507, 0.6423671, 0.6848596, 0.7425975, 0.8374622, 0.9959689, 1.259983, 1.699921" \
        );
      }
      fall_transition (delay_template_10x9) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.02543791, 0.05077113, 0.07648906, 0.1296889, 0.2055093, 0.3321352, 0.544745, 0.8992537, 1.490148", \
          "0.02543831, 0.0507708, 0.07648533, 0.1296901, 0.2055094, 0.3321299, 0.5447725, 0.8992938, 1.49024", \
          "0.02543913, 0.05077069, 0.07648639, 0.1296919, 0.2055165, 0.3321345, 0.5447754, 0.8992902, 1.490274", \
          "0.02545129, 0.05077965, 0.07649101, 0.129695, 0.2055104, 0.3321279, 0.5447542, 0.8992337, 1.490259", \
          "0.02546631, 0.05079063, 0.07650098, 0.1296985, 0.2055186, 0.3321294, 0.5447623, 0.8993406, 1.490244", \
          "0.02547598, 0.05079855, 0.07650667, 0.1296916, 0.2055077, 0.3321161, 0.5447593, 0.8993283, 1.490236", \
          "0.02550245, 0.05081643, 0.07651931, 0.1296997, 0.2055253, 0.332128, 0.5447504, 0.8992271, 1.490198", \
          "0.02553642, 0.05084004, 0.07653483, 0.129708, 0.205531, 0.3321436, 0.5447561, 0.8992596, 1.49017", \
          "0.0256254, 0.05090071, 0.0765726, 0.1297301, 0.205539, 0.3321352, 0.5447693, 0.8992602, 1.490197", \
          "0.02573562, 0.05097467, 0.07662615, 0.129753, 0.2055513, 0.3321359, 0.5447708, 0.899237, 1.490224" \
        );
      }
    }
    timing () {
      related_pin : "GATE_N";
      timing_sense : non_unate;
      timing_type : falling_edge;
      cell_rise (delay_template_10x9) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.3089911, 0.3425186, 0.3693721, 0.4194671, 0.4875047, 0.59922, 0.7858243, 1.096531, 1.614219", \
          "0.343203, 0.3767313, 0.4035838, 0.4536828, 0.5217156, 0.633438, 0.8200159, 1.13073, 1.648512", \
          "0.3761715, 0.4097002, 0.4365536, 0.486652, 0.5546959, 0.6664108, 0.8530014, 1.16376, 1.681499", \
          "0.4270701, 0.4606007, 0.487455, 0.5375497, 0.605588, 0.7173106, 0.9039009, 1.214593, 1.73235", \
          "0.46565, 0.4991807, 0.526036, 0.5761321, 0.6441696, 0.7558918, 0.94249, 1.253236, 1.770944", \
          "0.4973987, 0.5309344, 0.5577891, 0.6078853, 0.6759344, 0.7876416, 0.9742565, 1.284996, 1.802733", \
          "0.5487291, 0.5822685, 0.6091253, 0.6592249, 0.7272739, 0.8389491, 1.025573, 1.336321, 1.854042", \
          "0.5903376, 0.6238807, 0.6507393, 0.7008327, 0.7688848, 0.8805983, 1.067151, 1.377911, 1.895655", \
          "0.65738, 0.6909323, 0.7177938, 0.7678946, 0.8359332, 0.947644, 1.134262, 1.445002, 1.962609", \
          "0.7118375, 0.7453985, 0.7722594, 0.8223569, 0.8903981, 1.002125, 1.188732, 1.499462, 2.017188" \
        );
      }
      rise_transition (delay_template_10x9) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.03272492, 0.06370039, 0.09559689, 0.1621266, 0.2572115, 0.4160693, 0.6827929, 1.127532, 1.869262", \
          "0.03272543, 0.06370078, 0.09559671, 0.1621343, 0.257219, 0.4159946, 0.6826534, 1.127451, 1.869422", \
          "0.03272571, 0.06370295, 0.0955963, 0.1621387, 0.257224, 0.4160212, 0.682763, 1.127892, 1.869565", \
          "0.03272684, 0.06370397, 0.09559827, 0.1621283, 0.2572123, 0.4160086, 0.6827558, 1.127674, 1.869223", \
          "0.03272074, 0.06370396, 0.09558997, 0.162114, 0.2572229, 0.4160174, 0.6828236, 1.127974, 1.869551", \
          "0.03273072, 0.06370596, 0.09559826, 0.16214, 0.2572167, 0.415987, 0.6829619, 1.127928, 1.86962", \
          "0.03273825, 0.0637095, 0.09559632, 0.1621345, 0.2571689, 0.4159537, 0.6829345, 1.127971, 1.869669", \
          "0.03274647, 0.06371196, 0.09559187, 0.1621427, 0.257181, 0.4159707, 0.6828381, 1.127909, 1.869727", \
          "0.03276266, 0.06372911, 0.09560539, 0.1621494, 0.2572138, 0.4160724, 0.6829274, 1.127402, 1.869234", \
          "0.03277421, 0.06373278, 0.09561982, 0.1621539, 0.2572237, 0.4160514, 0.6829605, 1.127419, 1.86936" \
        );
      }
      cell_fall (delay_template_10x9) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.2378151, 0.2664312, 0.2892703, 0.331746, 0.3894571, 0.4842965, 0.6428001, 0.9067817, 1.346663", \
          "0.2719103, 0.3005271, 0.3233658, 0.3658417, 0.4235523, 0.5184022, 0.6768973, 0.9408827, 1.38069", \
          "0.3050094, 0.3336256, 0.3564641, 0.3989389, 0.4566463, 0.5514926, 0.7100006, 0.9739773, 1.413848", \
          "0.3604101, 0.3890201, 0.4118568, 0.4543373, 0.5120525, 0.6069039, 0.7654133, 1.029375, 1.469243", \
          "0.403958, 0.4325726, 0.4554116, 0.4979003, 0.5556222, 0.6504774, 0.8089904, 1.073015, 1.512812", \
          "0.4406272, 0.4692485, 0.4920893, 0.5345776, 0.5923009, 0.687165, 0.8456777, 1.109665, 1.549572", \
          "0.5013284, 0.5299687, 0.5528165, 0.5953227, 0.6530654, 0.7479332, 0.9064342, 1.170472, 1.61032", \
          "0.5515028, 0.5801714, 0.6030299, 0.6455488, 0.7033029, 0.798192, 0.9567063, 1.220648, 1.660497", \
          "0.633576, 0.6623212, 0.6852036, 0.7277489, 0.7855175, 0.8804111, 1.038945, 1.30298, 1.742822", \
          "0.7009752, 0.7298102, 0.7527215, 0.7952908, 0.85307, 0.9479895, 1.106523, 1.370529, 1.810415" \
        );
      }
      fall_transition (delay_template_10x9) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.02604637, 0.05109065, 0.07664566, 0.1297387, 0.2055367, 0.3321345, 0.5447374, 0.8992527, 1.490179", \
          "0.02604847, 0.05109234, 0.07664945, 0.1297392, 0.2055283, 0.3321545, 0.544735, 0.8992404, 1.490207", \
          "0.0260531, 0.05109422, 0.07665183, 0.1297458, 0.2055292, 0.332128, 0.5447369, 0.8992548, 1.490193", \
          "0.02608551, 0.05111896, 0.07666589, 0.1297446, 0.2055344, 0.3321282, 0.5447349, 0.8992813, 1.490212", \
          "0.02613986, 0.05115816, 0.07669245, 0.1297584, 0.2055398, 0.3321376, 0.5447405, 0.8993351, 1.49023", \
          "0.02619615, 0.05119642, 0.076715, 0.1297586, 0.2055371, 0.3321379, 0.5447579, 0.8992759, 1.490151", \
          "0.02632082, 0.0512803, 0.07676815, 0.129789, 0.2055553, 0.3321354, 0.5447562, 0.8993189, 1.490204", \
          "0.02645905, 0.05137396, 0.07682862, 0.1298172, 0.2055664, 0.3321623, 0.5447382, 0.8992539, 1.490158", \
          "0.02676186, 0.05157666, 0.07695888, 0.1298819, 0.2055787, 0.3321611, 0.544763, 0.8992714, 1.490068", \
          "0.02708651, 0.05179134, 0.07710159, 0.1299557, 0.2056091, 0.332153, 0.5447647, 0.8993035, 1.49017" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_sense : positive_unate;
      timing_type : clear;
      cell_fall (delay_template_11x12) {
        index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.09471592, 0.1030296, 0.1104796, 0.1238269, 0.1478007, 0.1928441, 0.223431, 0.253272, 0.3487235, 0.5068534, 0.7705464, 1.210277", \
          "0.1291814, 0.1373928, 0.1448013, 0.1581021, 0.182109, 0.2272523, 0.2578689, 0.2877184, 0.3831971, 0.5413482, 0.8051118, 1.244843", \
          "0.1633, 0.1714984, 0.1789166, 0.1922235, 0.2162647, 0.2614809, 0.2921077, 0.3219484, 0.4174451, 0.5756798, 0.8394743, 1.27921", \
          "0.1931751, 0.2018727, 0.2096423, 0.2232769, 0.2474629, 0.2926956, 0.3232819, 0.3530794, 0.4485428, 0.6068061, 0.8705956, 1.310464", \
          "0.2183582, 0.2276328, 0.2358118, 0.2500037, 0.2748401, 0.3202841, 0.3507913, 0.3805124, 0.4758893, 0.6341322, 0.8979851, 1.33776", \
          "0.2599895, 0.270459, 0.2794443, 0.2946993, 0.3206631, 0.3671897, 0.3978763, 0.4275195, 0.5226208, 0.6807673, 0.9445882, 1.384379", \
          "0.2939687, 0.3056109, 0.3153796, 0.3317099, 0.358864, 0.4063388, 0.4371214, 0.4667499, 0.5618654, 0.7198869, 0.9836258, 1.423396", \
          "0.3481652, 0.3619939, 0.3732048, 0.3916178, 0.4212489, 0.4707528, 0.5016648, 0.5311293, 0.625858, 0.7839804, 1.047541, 1.487264", \
          "0.3915306, 0.4069595, 0.4194344, 0.4397636, 0.4718633, 0.523492, 0.5544747, 0.5837558, 0.6780668, 0.8359168, 1.099629, 1.539189", \
          "0.4594658, 0.4774328, 0.4919994, 0.5156229, 0.5522989, 0.6080662, 0.6390816, 0.6679986, 0.7615589, 0.918931, 1.182399, 1.62213", \
          "0.5126048, 0.5325292, 0.5487546, 0.5750992, 0.6157554, 0.675145, 0.7060883, 0.7346843, 0.8276039, 0.9845694, 1.247843, 1.687392" \
        );
      }
      fall_transition (delay_template_11x12) {
        index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.0312, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.02567118, 0.03262339, 0.0394008, 0.05295845, 0.08064537, 0.1361059, 0.1735388, 0.2107497, 0.3344433, 0.5453241, 0.8998687, 1.490813", \
          "0.02574503, 0.03273829, 0.03952669, 0.05306238, 0.08069074, 0.1360604, 0.173457, 0.2106567, 0.3343604, 0.5452992, 0.8998368, 1.490696", \
          "0.02658843, 0.03338434, 0.04004757, 0.05341939, 0.08086651, 0.1360071, 0.1733388, 0.2105241, 0.3342131, 0.5453257, 0.8998716, 1.490703", \
          "0.0299195, 0.03633694, 0.04257044, 0.05524475, 0.0818312, 0.1361665, 0.1733093, 0.2104142, 0.3340441, 0.5453561, 0.8999, 1.490728", \
          "0.0332011, 0.03952734, 0.04568085, 0.05812014, 0.08393742, 0.1370752, 0.1737262, 0.2105235, 0.3339124, 0.5454349, 0.8998918, 1.490779", \
          "0.039427, 0.04569691, 0.05167025, 0.06364629, 0.0887412, 0.1400556, 0.1757849, 0.2119921, 0.334171, 0.5456398, 0.9000116, 1.490807", \
          "0.04517024, 0.05153499, 0.05745296, 0.06914876, 0.09349687, 0.1430688, 0.1780371, 0.2136597, 0.3349002, 0.5464596, 0.9001468, 1.490886", \
          "0.055334, 0.06213929, 0.06820077, 0.07976025, 0.103048, 0.1489835, 0.1821236, 0.2165507, 0.3370906, 0.547928, 0.9013076, 1.491171", \
          "0.06411084, 0.07147061, 0.07786012, 0.08965497, 0.112354, 0.1548108, 0.1861783, 0.2192982, 0.3387514, 0.5494371, 0.9024309, 1.492145", \
          "0.0788665, 0.08733936, 0.09450285, 0.1072297, 0.1294607, 0.1656546, 0.1937429, 0.2244035, 0.3427501, 0.551549, 0.9045849, 1.493815", \
          "0.09121845, 0.1006451, 0.1085535, 0.1223313, 0.1443863, 0.1751166, 0.2003681, 0.2314198, 0.3474697, 0.5541104, 0.9062078, 1.495499" \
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
          "0.1242896, 0.1339786, 0.1423687, 0.1572983, 0.1840867, 0.234105, 0.3020838, 0.4137117, 0.6002575, 0.9109476, 1.42866", \
          "0.154106, 0.1637695, 0.1721323, 0.187014, 0.213755, 0.2637776, 0.3317805, 0.4434609, 0.6300435, 0.9407448, 1.458448", \
          "0.1816293, 0.1912416, 0.1995695, 0.2144081, 0.2411173, 0.2911508, 0.3591998, 0.4709331, 0.65754, 0.968284, 1.486051", \
          "0.2074489, 0.2173781, 0.2258415, 0.2407801, 0.2675291, 0.3175752, 0.3856455, 0.4973989, 0.6840628, 0.994839, 1.512604", \
          "0.230187, 0.2405269, 0.2493174, 0.264704, 0.2918816, 0.3420321, 0.4100962, 0.5218788, 0.7085366, 1.019289, 1.537007", \
          "0.2693361, 0.2805426, 0.2899238, 0.3060588, 0.3339694, 0.3848003, 0.4531333, 0.5648619, 0.751532, 1.062293, 1.580021", \
          "0.3022557, 0.3143616, 0.3243704, 0.3413107, 0.3699972, 0.4212627, 0.4898166, 0.6018305, 0.7884094, 1.099133, 1.616892", \
          "0.3558493, 0.3697289, 0.3810308, 0.3997062, 0.4301527, 0.4825151, 0.551255, 0.663394, 0.8503764, 1.160947, 1.678663", \
          "0.399193, 0.4146891, 0.4272396, 0.4476907, 0.480103, 0.5338394, 0.602926, 0.7150097, 0.9020022, 1.21288, 1.730427", \
          "0.4691263, 0.4872832, 0.5019976, 0.5257717, 0.5622902, 0.6194117, 0.6896598, 0.8019055, 0.9887337, 1.299732, 1.817502", \
          "0.5265817, 0.5467962, 0.5632757, 0.589897, 0.6303334, 0.691317, 0.763264, 0.8760318, 1.062853, 1.373817, 1.891814" \
        );
      }
      rise_transition (delay_template_11x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.031349, 0.03926262, 0.04705224, 0.06275492, 0.09502798, 0.1619027, 0.2570931, 0.41604, 0.682845, 1.127787, 1.869102", \
          "0.03130008, 0.03922905, 0.04703664, 0.062754, 0.09502893, 0.1619031, 0.2571276, 0.4160742, 0.6829042, 1.127502, 1.869163", \
          "0.03143962, 0.03935803, 0.0471527, 0.06284619, 0.09508446, 0.1619059, 0.2570801, 0.4160049, 0.6827419, 1.12744, 1.868936", \
          "0.03330503, 0.04088533, 0.04839695, 0.06367615, 0.0954869, 0.1620368, 0.2571629, 0.4160108, 0.6828728, 1.127813, 1.868938", \
          "0.03540989, 0.04303812, 0.05052076, 0.06561297, 0.09683894, 0.1626298, 0.2572773, 0.4160643, 0.6827609, 1.127702, 1.86928", \
          "0.03978881, 0.04733449, 0.0546358, 0.06930323, 0.0998812, 0.1646536, 0.2584376, 0.4163877, 0.6829681, 1.127493, 1.869213", \
          "0.04427555, 0.05181251, 0.05896736, 0.07319968, 0.1028739, 0.166628, 0.2597792, 0.4173137, 0.6831645, 1.127462, 1.869043", \
          "0.05300789, 0.06078474, 0.06783207, 0.08144989, 0.1094788, 0.1706511, 0.2621991, 0.4188601, 0.684407, 1.128211, 1.868855", \
          "0.06100457, 0.069249, 0.07645078, 0.08982956, 0.1166168, 0.1753486, 0.2648607, 0.42027, 0.6851836, 1.128861, 1.869278", \
          "0.07475832, 0.08413451, 0.0920018, 0.1057427, 0.1312679, 0.185948, 0.2713292, 0.4235151, 0.6871473, 1.130574, 1.870778", \
          "0.08622306, 0.09665933, 0.1053203, 0.1199735, 0.1454335, 0.1973667, 0.2790886, 0.4276761, 0.6892032, 1.132119, 1.872078" \
        );
      }
    }
  }
  pin (D) {
    direction : input;
    capacitance : 0.00265463;
    rise_capacitance : 0.00265463;
    fall_capacitance : 0.002654618;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0017585, 0.0017994, 0.0018658, 0.001918, 0.0019654, 0.0020015, 0.0020362, 0.0020699, 0.002102, 0.0021344");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.001711, 0.0017502, 0.0018061, 0.0018472, 0.0018866, 0.0019198, 0.0019552, 0.0019937, 0.0020355, 0.0020838");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0018332, 0.0019216, 0.0021512, 0.0025189, 0.0031732, 0.0037976, 0.0041671, 0.0041492, 0.0041024, 0.0040498");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0018337, 0.0019014, 0.0021099, 0.0024562, 0.0030994, 0.0037397, 0.0041784, 0.0041892, 0.0041273, 0.0040491");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0061269, 0.0058923, 0.0053818, 0.0046997, 0.0035994, 0.0025723, 0.0019312, 0.0018737, 0.0018634, 0.0018611");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0062452, 0.0060456, 0.005593, 0.0049706, 0.0039068, 0.0028629, 0.0021164, 0.002004, 0.0019923, 0.0019886");
      }
    }
  }
  pin (GATE_N) {
    direction : input;
    clock : true;
    capacitance : 0.003058901;
    rise_capacitance : 0.003058849;
    fall_capacitance : 0.003058901;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0020129, 0.0020492, 0.0021056, 0.0021554, 0.0022075, 0.0022511, 0.0022963, 0.002344, 0.0023935, 0.002448");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0020382, 0.0020841, 0.0021442, 0.0021857, 0.0022237, 0.002254, 0.0022846, 0.0023144, 0.0023143, 0.0023796");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0021452, 0.0022409, 0.0024947, 0.0028952, 0.0036389, 0.0044464, 0.0048517, 0.0048083, 0.0047271, 0.0046372");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0021015, 0.0021561, 0.0023306, 0.0026262, 0.0031995, 0.0038601, 0.0043508, 0.0048293, 0.0048566, 0.0047492");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.007044, 0.0068097, 0.0062882, 0.0055627, 0.0043166, 0.0029959, 0.0022746, 0.0022201, 0.0022176, 0.0022159");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0070472, 0.0068503, 0.0064381, 0.0058907, 0.0049354, 0.003868, 0.0030551, 0.0022629, 0.0022233, 0.0022194");
      }
    }
  }
  pin (RESET_B) {
    direction : input;
    capacitance : 0.003283108;
    rise_capacitance : 0.003283108;
    fall_capacitance : 0.003213732;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0022452, 0.0022701, 0.0023105, 0.0023537, 0.0024158, 0.0024913, 0.0025998, 0.0027406, 0.0028318, 0.0028748");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.002238, 0.0022779, 0.0023215, 0.0023551, 0.0023902, 0.0024203, 0.0024522, 0.0024865, 0.0025222, 0.0025613");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0023511, 0.0025215, 0.0029819, 0.0034432, 0.0037204, 0.0040649, 0.0043976, 0.0047477, 0.0046385, 0.0045684");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0023293, 0.0023659, 0.0025044, 0.0027373, 0.0031842, 0.0037633, 0.0042312, 0.0047366, 0.0047371, 0.0046956");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0072757, 0.0069578, 0.0061665, 0.0053665, 0.0047956, 0.0040901, 0.0033192, 0.0024418, 0.002377, 0.0023741");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0069793, 0.0068248, 0.0065082, 0.0060753, 0.0053178, 0.0043744, 0.0035941, 0.0027529, 0.0026664, 0.0026352");
      }
    }
  }
  latch (IQ, IQN) {
    clear : "!RESET_B";
    data_in : "D";
    enable : "!GATE_N";
  }
}

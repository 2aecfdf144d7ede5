/* written by unwound-rc characterise: sg13g2_dfrbp_2 at slow_1p08V_125C */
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
      cell_rise (delay_template_9x10) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.3417267, 0.3533913, 0.3614266, 0.3811894, 0.4270453, 0.4927412, 0.6030303, 0.7887235, 1.098892, 1.616301", \
          "0.3768941, 0.3885515, 0.3965834, 0.4163426, 0.4621964, 0.5278965, 0.6381821, 0.8238756, 1.134038, 1.6514", \
          "0.4104885, 0.4221396, 0.4301712, 0.4499314, 0.4957856, 0.561477, 0.6717615, 0.8574577, 1.167633, 1.685038", \
          "0.464919, 0.4765686, 0.4846119, 0.5043808, 0.5502294, 0.6159239, 0.7262016, 0.9118964, 1.222072, 1.739479", \
          "0.5449246, 0.5565672, 0.5646154, 0.5843812, 0.6302138, 0.6958877, 0.8061575, 0.9918362, 1.30204, 1.819391", \
          "0.6063923, 0.6180572, 0.6261248, 0.6458974, 0.6917155, 0.7573826, 0.8676336, 1.053325, 1.363486, 1.88086", \
          "0.6580985, 0.6697681, 0.6778416, 0.6976071, 0.7434061, 0.8090551, 0.9193191, 1.10498, 1.415141, 1.932525", \
          "0.7444016, 0.7560088, 0.7640471, 0.7837537, 0.8294846, 0.8950953, 1.00533, 1.190993, 1.501178, 2.018438", \
          "0.8166378, 0.828095, 0.8360354, 0.8556216, 0.901237, 0.966785, 1.076983, 1.262637, 1.572775, 2.090079" \
        );
      }
      rise_transition (delay_template_9x10) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.03170212, 0.04825865, 0.06204354, 0.09206506, 0.1594401, 0.254655, 0.4134685, 0.6800341, 1.124704, 1.865933", \
          "0.03170844, 0.0482638, 0.06204834, 0.09206923, 0.1594413, 0.2546499, 0.4134688, 0.6800342, 1.124668, 1.865943", \
          "0.03171517, 0.04827135, 0.06205377, 0.09207058, 0.1594415, 0.2546558, 0.4134707, 0.6800357, 1.124703, 1.865932", \
          "0.03172538, 0.04827939, 0.06205655, 0.09207245, 0.1594433, 0.2546491, 0.4134709, 0.6800225, 1.124703, 1.865932", \
          "0.03177525, 0.04833032, 0.06209164, 0.09209205, 0.1594484, 0.2546551, 0.4134725, 0.6800389, 1.124677, 1.865917", \
          "0.0317981, 0.04834252, 0.06210013, 0.09209875, 0.1594533, 0.2546536, 0.4134658, 0.6800376, 1.1247, 1.86594", \
          "0.03182726, 0.04837169, 0.06212152, 0.09211267, 0.1594582, 0.2546599, 0.4134708, 0.6800031, 1.124669, 1.865918", \
          "0.03192768, 0.04848132, 0.06221164, 0.09216375, 0.159477, 0.2546696, 0.4134733, 0.6800223, 1.124683, 1.865903", \
          "0.03209015, 0.04867952, 0.0623747, 0.09225472, 0.15951, 0.2546832, 0.4134783, 0.6800344, 1.124697, 1.865936" \
        );
      }
      cell_fall (delay_template_9x10) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.2944875, 0.3064274, 0.3161268, 0.3363928, 0.3777897, 0.4345801, 0.5288322, 0.6869453, 0.9507083, 1.390474", \
          "0.3295977, 0.3415386, 0.3512379, 0.3715038, 0.4129023, 0.4696898, 0.5639442, 0.7220965, 0.985873, 1.425626", \
          "0.3633399, 0.3752823, 0.384982, 0.4052487, 0.4466496, 0.5034407, 0.5976986, 0.7558279, 1.019623, 1.459375", \
          "0.4172163, 0.4291576, 0.4388576, 0.4591264, 0.5005283, 0.5573233, 0.6515823, 0.8097309, 1.073495, 1.513244", \
          "0.4943166, 0.5062561, 0.5159554, 0.5362248, 0.5776329, 0.634423, 0.7286789, 0.8868084, 1.150571, 1.59032", \
          "0.5517279, 0.563663, 0.5733613, 0.5936322, 0.6350427, 0.6918378, 0.7860918, 0.9442364, 1.207969, 1.647719", \
          "0.598357, 0.610287, 0.6199841, 0.640255, 0.6816627, 0.7384573, 0.8327171, 0.9908735, 1.254564, 1.694386", \
          "0.6727961, 0.6847186, 0.6944141, 0.7146853, 0.756093, 0.8128874, 0.907153, 1.065308, 1.329064, 1.768691", \
          "0.7322722, 0.74419, 0.7538851, 0.7741558, 0.8155667, 0.8723681, 0.9666271, 1.124784, 1.388547, 1.828256" \
        );
      }
      fall_transition (delay_template_9x10) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.02669303, 0.04082885, 0.05309015, 0.07819704, 0.1317231, 0.2071616, 0.333521, 0.5459867, 0.9004564, 1.491341", \
          "0.02669134, 0.0408272, 0.05308912, 0.07819778, 0.1317209, 0.2071534, 0.3335209, 0.5460116, 0.9004854, 1.491383", \
          "0.0266874, 0.04082417, 0.05308601, 0.07819506, 0.1317197, 0.2071588, 0.3335259, 0.546003, 0.9004853, 1.491388", \
          "0.02668707, 0.04082335, 0.05308505, 0.07819452, 0.1317227, 0.2071566, 0.3335252, 0.5460117, 0.9004876, 1.491377", \
          "0.0266915, 0.04082793, 0.05308728, 0.07819766, 0.1317257, 0.2071506, 0.3335155, 0.5459946, 0.9004573, 1.491326", \
          "0.02669751, 0.04083328, 0.05309354, 0.0782008, 0.1317259, 0.2071493, 0.3335205, 0.545977, 0.9004566, 1.491328", \
          "0.0267036, 0.04083827, 0.05309743, 0.07820715, 0.1317298, 0.2071549, 0.3335199, 0.5459802, 0.900432, 1.491383", \
          "0.02670848, 0.04084028, 0.05309882, 0.07820735, 0.1317321, 0.20716, 0.3335233, 0.5460074, 0.90042, 1.491271", \
          "0.02669993, 0.04082895, 0.05308792, 0.0782003, 0.1317274, 0.2071647, 0.333522, 0.5460122, 0.9004849, 1.491252" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_sense : positive_unate;
      timing_type : clear;
      cell_fall (delay_template_9x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.4559712, 0.4604419, 0.4631521, 0.46958, 0.487129, 0.5267453, 0.5827222, 0.6764713, 0.8342604, 1.09777, 1.537342", \
          "0.4906783, 0.4951488, 0.4978596, 0.5042865, 0.521835, 0.5614488, 0.6174275, 0.711171, 0.8689639, 1.13252, 1.572058", \
          "0.5254972, 0.5299675, 0.5326775, 0.5391042, 0.5566516, 0.596267, 0.6522442, 0.7459855, 0.9037794, 1.167283, 1.606871", \
          "0.5848742, 0.5893432, 0.5920531, 0.5984793, 0.6160277, 0.6556429, 0.7116178, 0.805362, 0.9631468, 1.226686, 1.666319", \
          "0.6720291, 0.6764929, 0.6812701, 0.6910274, 0.711375, 0.7529079, 0.8098552, 0.904346, 1.062722, 1.326734, 1.766817", \
          "0.7685011, 0.7751238, 0.7802428, 0.7899927, 0.8103415, 0.8518899, 0.9088751, 1.003392, 1.161836, 1.425982, 1.866067", \
          "0.8516742, 0.8582799, 0.8633874, 0.8731242, 0.8934686, 0.93503, 0.9920316, 1.086573, 1.245092, 1.509254, 1.949451", \
          "0.988788, 0.9953549, 1.000436, 1.01014, 1.030464, 1.072034, 1.129068, 1.223686, 1.382276, 1.646507, 2.086791", \
          "1.101145, 1.107661, 1.11271, 1.122378, 1.142671, 1.18424, 1.241299, 1.335967, 1.494588, 1.75896, 2.199344" \
        );
      }
      fall_transition (delay_template_9x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.03191289, 0.04005941, 0.04676705, 0.05776494, 0.08111046, 0.1332913, 0.2080558, 0.3339995, 0.5462062, 0.9004902, 1.491344", \
          "0.03191214, 0.04005979, 0.04676744, 0.05776555, 0.08111032, 0.1332885, 0.2080591, 0.3340027, 0.5462021, 0.9005451, 1.49137", \
          "0.03191279, 0.04005941, 0.04676705, 0.05776501, 0.08111048, 0.1332901, 0.2080532, 0.3339987, 0.5461985, 0.900508, 1.491381", \
          "0.03191376, 0.04006001, 0.04676735, 0.05776536, 0.08111207, 0.1332916, 0.2080535, 0.3340025, 0.5461988, 0.9005301, 1.491336", \
          "0.03192171, 0.04007093, 0.0467766, 0.05777268, 0.0811153, 0.1332946, 0.208058, 0.3340033, 0.5462055, 0.9005042, 1.491345", \
          "0.0319315, 0.04007808, 0.04678561, 0.05777964, 0.08111996, 0.133293, 0.2080599, 0.3339946, 0.5462064, 0.9005382, 1.491394", \
          "0.03195124, 0.04010112, 0.04680672, 0.05779761, 0.08113289, 0.1333028, 0.2080639, 0.3339909, 0.5461835, 0.9005376, 1.49142", \
          "0.03198548, 0.04013562, 0.04684317, 0.05782921, 0.08115296, 0.1333078, 0.2080686, 0.3340047, 0.5462038, 0.9004949, 1.49131", \
          "0.03201685, 0.04016974, 0.04687713, 0.05785596, 0.08117146, 0.133318, 0.2080687, 0.333998, 0.546206, 0.900488, 1.491325" \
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
      cell_rise (delay_template_10x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.1957513, 0.2111315, 0.2233757, 0.2438877, 0.278246, 0.3362783, 0.4067079, 0.5191623, 0.7060307, 1.016888, 1.534799", \
          "0.2308729, 0.2462498, 0.2584923, 0.2790021, 0.3133575, 0.371384, 0.4418041, 0.554262, 0.7411382, 1.052014, 1.569884", \
          "0.2646342, 0.2800063, 0.2922453, 0.3127518, 0.3471008, 0.4051161, 0.4755329, 0.5879845, 0.774866, 1.08574, 1.603624", \
          "0.3185058, 0.3338786, 0.3461193, 0.3666276, 0.4009732, 0.4589783, 0.5293869, 0.6418366, 0.8287184, 1.139633, 1.657502", \
          "0.3604825, 0.3758621, 0.388107, 0.4086203, 0.4429557, 0.5009536, 0.5713573, 0.6837805, 0.8706899, 1.181564, 1.699478", \
          "0.3955601, 0.4109452, 0.4231961, 0.4437165, 0.4780665, 0.5360711, 0.6064638, 0.718909, 0.9057936, 1.216655, 1.73459", \
          "0.4529387, 0.4683261, 0.4805808, 0.5011107, 0.5354697, 0.5934838, 0.6638979, 0.7763434, 0.9631942, 1.274146, 1.791958", \
          "0.4995693, 0.514945, 0.5271951, 0.5477255, 0.5820895, 0.640113, 0.710532, 0.8229831, 1.009874, 1.320717, 1.83864", \
          "0.574102, 0.5894285, 0.6016525, 0.6221579, 0.6565098, 0.7145368, 0.7849724, 0.8974279, 1.084302, 1.395214, 1.913063", \
          "0.633736, 0.6490127, 0.6611991, 0.6816568, 0.7159659, 0.7739734, 0.8444133, 0.9568708, 1.143762, 1.454705, 1.97259" \
        );
      }
      rise_transition (delay_template_10x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.03692513, 0.04775216, 0.05761694, 0.07618455, 0.1106821, 0.1754975, 0.2652672, 0.4192444, 0.68386, 1.128257, 1.86941", \
          "0.03691181, 0.04773779, 0.05760266, 0.07616892, 0.1106673, 0.1754945, 0.2652735, 0.4192438, 0.6838968, 1.128277, 1.869389", \
          "0.03689145, 0.04771583, 0.05757932, 0.07614699, 0.1106495, 0.1754861, 0.265267, 0.4192405, 0.683856, 1.128277, 1.869376", \
          "0.03688196, 0.04770979, 0.05757405, 0.07614333, 0.1106512, 0.175491, 0.2652748, 0.4192434, 0.6838941, 1.128253, 1.869399", \
          "0.03690488, 0.04772897, 0.05759234, 0.07614867, 0.110652, 0.1754892, 0.2652821, 0.4192424, 0.6838458, 1.128259, 1.869421", \
          "0.03691818, 0.04775115, 0.05761869, 0.07618428, 0.1106873, 0.1755136, 0.2652853, 0.4192411, 0.6838392, 1.128275, 1.869433", \
          "0.03691581, 0.04777108, 0.05765188, 0.07622828, 0.1107359, 0.1755648, 0.2653151, 0.419226, 0.6838248, 1.128187, 1.869492", \
          "0.03687997, 0.04775713, 0.05765365, 0.07624677, 0.1107674, 0.1755911, 0.2653544, 0.4192567, 0.6838805, 1.128206, 1.869405", \
          "0.03677068, 0.04766669, 0.05758354, 0.07620512, 0.1107591, 0.1756224, 0.2653895, 0.419299, 0.6839104, 1.128154, 1.869293", \
          "0.03670403, 0.04757136, 0.05747767, 0.07610044, 0.1106848, 0.1755889, 0.2653867, 0.419308, 0.6839036, 1.128166, 1.869416" \
        );
      }
      cell_fall (delay_template_10x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.2218957, 0.2403752, 0.2550836, 0.279303, 0.3182701, 0.379311, 0.4461916, 0.5458703, 0.7062055, 0.9708457, 1.411069", \
          "0.2570296, 0.2755152, 0.2902266, 0.3144493, 0.3534232, 0.4144738, 0.4813596, 0.5810405, 0.7413762, 1.006037, 1.446249", \
          "0.2905976, 0.3090897, 0.3238024, 0.3480244, 0.3869993, 0.4480628, 0.5149579, 0.6146437, 0.7749959, 1.039622, 1.479855", \
          "0.3451031, 0.363573, 0.378266, 0.4024551, 0.4414048, 0.5024798, 0.5693961, 0.6690991, 0.8294479, 1.094098, 1.534325", \
          "0.3883819, 0.4068663, 0.4215712, 0.4457634, 0.4847044, 0.545789, 0.6127212, 0.7124383, 0.8727988, 1.137463, 1.577635", \
          "0.4250744, 0.44354, 0.4582217, 0.4823897, 0.5213314, 0.5824641, 0.6494258, 0.7491632, 0.9095453, 1.174163, 1.614424", \
          "0.4866427, 0.5050812, 0.5197384, 0.5438716, 0.5827847, 0.6439136, 0.7109028, 0.8106695, 0.9711069, 1.235792, 1.676042", \
          "0.5383026, 0.5567526, 0.5714093, 0.5955351, 0.6344406, 0.6955828, 0.7625915, 0.8623923, 1.022834, 1.28752, 1.727732", \
          "0.623907, 0.6425434, 0.6572973, 0.6815209, 0.7205031, 0.7817147, 0.8487643, 0.9486073, 1.109076, 1.373757, 1.814024", \
          "0.6946408, 0.7136649, 0.7286478, 0.7531219, 0.7923163, 0.8536735, 0.9207792, 1.020664, 1.181152, 1.445897, 1.886114" \
        );
      }
      fall_transition (delay_template_10x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.04898842, 0.06096572, 0.07129167, 0.08972535, 0.1213399, 0.1728289, 0.239455, 0.3546368, 0.5591242, 0.9098036, 1.499673", \
          "0.04903472, 0.06101062, 0.07133432, 0.08976729, 0.1213692, 0.1728472, 0.239474, 0.3546403, 0.5591256, 0.9098129, 1.499626", \
          "0.04907796, 0.0610536, 0.07137816, 0.08981341, 0.1214113, 0.1728681, 0.2394775, 0.3546588, 0.5591354, 0.9098019, 1.499678", \
          "0.04906227, 0.06105635, 0.07139338, 0.08985157, 0.1214598, 0.1729079, 0.239505, 0.3546644, 0.5591328, 0.9098028, 1.499668", \
          "0.04921754, 0.06123471, 0.07157123, 0.09001351, 0.1215808, 0.1729716, 0.2395267, 0.3546793, 0.5591406, 0.9098057, 1.499664", \
          "0.0492486, 0.06126362, 0.07162236, 0.09009231, 0.1217061, 0.1730926, 0.2396224, 0.3547127, 0.5591553, 0.9097769, 1.499628", \
          "0.04945039, 0.06145212, 0.07179799, 0.0902529, 0.1218316, 0.173184, 0.2396846, 0.3547752, 0.5592036, 0.909845, 1.499623", \
          "0.04991765, 0.06184896, 0.07214758, 0.09053652, 0.1220384, 0.1733139, 0.2397577, 0.3547968, 0.5591725, 0.9098066, 1.499665", \
          "0.05165303, 0.06334101, 0.07345342, 0.09157386, 0.1227701, 0.1737498, 0.2400111, 0.3549236, 0.5592692, 0.9098293, 1.499634", \
          "0.05420811, 0.06562031, 0.07549293, 0.0932413, 0.1239657, 0.1744598, 0.2404282, 0.3551383, 0.5593479, 0.909907, 1.499665" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_sense : negative_unate;
      timing_type : preset;
      cell_rise (delay_template_9x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.3252066, 0.3461808, 0.3625668, 0.3890004, 0.4308007, 0.4966806, 0.5718366, 0.6869095, 0.8748155, 1.18621, 1.70439", \
          "0.3599145, 0.3808885, 0.3972738, 0.4237071, 0.4655064, 0.5313848, 0.6065412, 0.7216007, 0.9094884, 1.220881, 1.739095", \
          "0.3947327, 0.415706, 0.4320922, 0.4585242, 0.5003227, 0.5662004, 0.6413593, 0.756436, 0.944314, 1.255731, 1.77392", \
          "0.4541094, 0.4750826, 0.4914686, 0.5178993, 0.5596946, 0.6255668, 0.7007253, 0.8157939, 1.003701, 1.315087, 1.833273", \
          "0.5729698, 0.5880984, 0.6000189, 0.6198278, 0.6529358, 0.7126901, 0.7878463, 0.9029348, 1.090843, 1.402268, 1.920454", \
          "0.6716807, 0.6868995, 0.6988716, 0.7187358, 0.7518855, 0.8085433, 0.8787033, 0.9913389, 1.17859, 1.489861, 2.008044", \
          "0.7545031, 0.7698267, 0.7818607, 0.8017936, 0.8350045, 0.8917089, 0.9618736, 1.074512, 1.261831, 1.573217, 2.091458", \
          "0.8908745, 0.9064165, 0.9185807, 0.9386587, 0.9719974, 1.028788, 1.099009, 1.211728, 1.399097, 1.710506, 2.229009", \
          "1.002486, 1.018233, 1.030526, 1.050749, 1.084209, 1.14108, 1.211338, 1.324131, 1.511592, 1.82313, 2.341621" \
        );
      }
      rise_transition (delay_template_9x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.05779087, 0.07093151, 0.08203137, 0.101665, 0.1361906, 0.1986365, 0.2841971, 0.4331534, 0.6937109, 1.13615, 1.876989", \
          "0.05778856, 0.07093298, 0.08203507, 0.1016658, 0.1361898, 0.1986349, 0.2841963, 0.4331407, 0.6937227, 1.136159, 1.876984", \
          "0.05779027, 0.07092903, 0.08203239, 0.1016641, 0.136192, 0.1986377, 0.2841974, 0.4331665, 0.6937108, 1.136148, 1.877", \
          "0.05779252, 0.07093354, 0.08203599, 0.1016685, 0.1361981, 0.1986466, 0.2842028, 0.4331629, 0.6937118, 1.136176, 1.876975", \
          "0.05788968, 0.07103194, 0.08212527, 0.1017518, 0.1362563, 0.1986894, 0.2842297, 0.4331727, 0.6937753, 1.136144, 1.876997", \
          "0.05804121, 0.07116667, 0.08225173, 0.1018455, 0.1363202, 0.1987029, 0.2842187, 0.4331716, 0.693757, 1.136162, 1.87699", \
          "0.05820745, 0.07132871, 0.08240842, 0.1019926, 0.1364485, 0.1987844, 0.2842147, 0.4330771, 0.6936719, 1.136126, 1.876997", \
          "0.05856684, 0.0716601, 0.08272273, 0.1022718, 0.1366701, 0.1989448, 0.2843335, 0.4331302, 0.6935677, 1.135977, 1.876828", \
          "0.05897614, 0.07203698, 0.08305605, 0.1025556, 0.1368842, 0.1990848, 0.2844358, 0.4332047, 0.6936254, 1.135965, 1.876712" \
        );
      }
    }
  }
  pin (CLK) {
    direction : input;
    clock : true;
    capacitance : 0.003557112;
    rise_capacitance : 0.00355711;
    fall_capacitance : 0.003557112;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0024322, 0.0024691, 0.0025274, 0.0025789, 0.0026315, 0.0026738, 0.0027161, 0.0027587, 0.0028006, 0.0028437");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0023451, 0.0023842, 0.0024389, 0.0024815, 0.0025241, 0.0025604, 0.0025993, 0.0026416, 0.0026867, 0.0027378");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0024876, 0.0025697, 0.0027873, 0.0031314, 0.0037785, 0.0045914, 0.0052842, 0.0055767, 0.0055148, 0.0054551");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0024778, 0.002541, 0.0027368, 0.0030593, 0.0036789, 0.004465, 0.0051302, 0.005693, 0.0055987, 0.0055183");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0079734, 0.007758, 0.007286, 0.006641, 0.0055386, 0.0042132, 0.0030681, 0.0025225, 0.0025102, 0.0024919");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0082063, 0.0080137, 0.0075831, 0.0069926, 0.0059564, 0.0046859, 0.0035906, 0.0026408, 0.0026692, 0.0026617");
      }
    }
  }
  pin (D) {
    direction : input;
    capacitance : 0.001630754;
    rise_capacitance : 0.001630726;
    fall_capacitance : 0.001630754;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0010046, 0.0010373, 0.0010823, 0.0011166, 0.0011486, 0.0011738, 0.0011991, 0.0012252, 0.001252, 0.0012816");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0010695, 0.0011149, 0.0011526, 0.0011718, 0.0011888, 0.0012018, 0.0012142, 0.0012264, 0.0012385, 0.001251");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0010282, 0.0010724, 0.0011955, 0.0014056, 0.0018151, 0.002358, 0.0026144, 0.0025833, 0.0025418, 0.0024945");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0011798, 0.0011851, 0.0012096, 0.0012645, 0.0013814, 0.0015676, 0.0019467, 0.0022602, 0.0023667, 0.0025526");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0041001, 0.003952, 0.0036546, 0.0032535, 0.0025588, 0.001681, 0.0012328, 0.0012145, 0.0012096, 0.0012068");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0037102, 0.0035887, 0.003458, 0.0033272, 0.0031089, 0.0027967, 0.0021971, 0.0016965, 0.0015065, 0.0011961");
      }
    }
  }
  pin (RESET_B) {
    direction : input;
    capacitance : 0.004230352;
    rise_capacitance : 0.004230352;
    fall_capacitance : 0.004077307;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0032258, 0.0032589, 0.0033012, 0.0033388, 0.0033913, 0.0034553, 0.0035478, 0.0036701, 0.0037734, 0.0038134");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0033772, 0.003454, 0.0035309, 0.0035744, 0.0036112, 0.0036393, 0.003667, 0.0036957, 0.0037261, 0.0037596");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.00343, 0.0036329, 0.0041095, 0.0044761, 0.0046239, 0.0047413, 0.004947, 0.0050917, 0.0052414, 0.0053112");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0034236, 0.0034361, 0.0035057, 0.0036349, 0.0038965, 0.0042715, 0.0046769, 0.0049169, 0.0051081, 0.0051178");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.007942, 0.007555, 0.0067347, 0.0060907, 0.0057376, 0.0054012, 0.0048606, 0.0043373, 0.003854, 0.0036486");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0067725, 0.0065738, 0.0063008, 0.0060164, 0.0055494, 0.0049301, 0.0042695, 0.0038675, 0.0035552, 0.0035126");
      }
    }
  }
  ff (IQ, IQN) {
    clear : "!RESET_B";
    clocked_on : "CLK";
    next_state : "D";
  }
}

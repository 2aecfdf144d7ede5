/* written by unwound-rc characterise: sg13g2_buf_1 at typ_1p20V_25C */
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
      cell_rise (delay_template_13x12) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.04514463, 0.05000679, 0.05445755, 0.06284028, 0.07885232, 0.09453129, 0.1100898, 0.1532043, 0.224323, 0.3433042, 0.5415109, 0.8718727", \
          "0.0621131, 0.06686714, 0.07124974, 0.0795705, 0.09558839, 0.1113223, 0.1269316, 0.1701535, 0.2413538, 0.3603666, 0.5586394, 0.8889994", \
          "0.07715889, 0.0820745, 0.08649402, 0.09477658, 0.110737, 0.1264524, 0.142067, 0.1853214, 0.2565645, 0.375627, 0.5739317, 0.9042747", \
          "0.08922719, 0.09437183, 0.09891566, 0.1073367, 0.1233736, 0.1390442, 0.1546296, 0.1978645, 0.269118, 0.3881971, 0.586504, 0.9168866", \
          "0.09952615, 0.104946, 0.1096255, 0.1181383, 0.134203, 0.1499698, 0.1655336, 0.2087167, 0.2799358, 0.3990203, 0.5973243, 0.9277159", \
          "0.1167661, 0.1227633, 0.127774, 0.1365688, 0.1526817, 0.1683861, 0.184, 0.2272711, 0.2983903, 0.4174274, 0.6157124, 0.9460997", \
          "0.1310338, 0.1375817, 0.1429531, 0.1521177, 0.16838, 0.1840411, 0.1996042, 0.2428411, 0.3140452, 0.4329953, 0.631192, 0.9615911", \
          "0.1543613, 0.1618701, 0.1679424, 0.1779641, 0.1947691, 0.2104409, 0.2259213, 0.2689737, 0.3401527, 0.4591737, 0.6572499, 0.9874854", \
          "0.1734369, 0.1817361, 0.1884374, 0.1993365, 0.2169033, 0.2327223, 0.2481729, 0.2910676, 0.3621076, 0.4811123, 0.6792115, 1.009398", \
          "0.2044074, 0.2139355, 0.2216861, 0.2342016, 0.2535769, 0.2700319, 0.2856166, 0.3283546, 0.3991583, 0.5179499, 0.7161109, 1.046125", \
          "0.2297313, 0.2401926, 0.248789, 0.262705, 0.2839375, 0.3013223, 0.3172779, 0.3601249, 0.4308228, 0.5494545, 0.7474765, 1.077629", \
          "0.2709827, 0.2828208, 0.2927223, 0.3089321, 0.3335785, 0.3531363, 0.3703032, 0.4140861, 0.4849503, 0.603738, 0.8016156, 1.131621", \
          "0.3048602, 0.3177085, 0.3286061, 0.3466468, 0.3742509, 0.3959689, 0.4146384, 0.4601605, 0.5315455, 0.6508395, 0.84912, 1.179086" \
        );
      }
      rise_transition (delay_template_13x12) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.01414486, 0.0193329, 0.02464924, 0.03551056, 0.05762932, 0.07992613, 0.1022751, 0.1646058, 0.2677733, 0.4404883, 0.7283554, 1.207909", \
          "0.01432887, 0.01946674, 0.02474896, 0.035562, 0.05764452, 0.07992997, 0.1022637, 0.1646104, 0.2677672, 0.440571, 0.7286786, 1.208569", \
          "0.01595636, 0.02061111, 0.0255635, 0.03599885, 0.05776086, 0.07994772, 0.102281, 0.164607, 0.2677761, 0.4404664, 0.7286429, 1.208273", \
          "0.01775003, 0.02217234, 0.02691052, 0.03697993, 0.05830173, 0.08027053, 0.1024469, 0.164619, 0.2677151, 0.4405959, 0.7284384, 1.207873", \
          "0.01954744, 0.02374397, 0.02823293, 0.03796527, 0.05895789, 0.08070602, 0.102781, 0.164774, 0.2677725, 0.4405444, 0.7286078, 1.208554", \
          "0.02296012, 0.02692385, 0.03103979, 0.04005719, 0.06022455, 0.08168148, 0.1035383, 0.1652583, 0.2680617, 0.4404871, 0.7283836, 1.208524", \
          "0.02605474, 0.02997694, 0.03387775, 0.04232019, 0.06160401, 0.08255851, 0.1042454, 0.1657363, 0.2684128, 0.4408345, 0.7286261, 1.208588", \
          "0.03146214, 0.03554657, 0.03931046, 0.04702676, 0.0647388, 0.08466513, 0.1057141, 0.1666439, 0.2691041, 0.4413279, 0.7286914, 1.208509", \
          "0.03612585, 0.04047056, 0.04430102, 0.05170187, 0.06819535, 0.08711759, 0.1074812, 0.1675064, 0.2697368, 0.4417159, 0.7290519, 1.208784", \
          "0.04410144, 0.04897637, 0.05312752, 0.06054343, 0.07556822, 0.09280172, 0.1118434, 0.1697322, 0.2708892, 0.4427424, 0.7300413, 1.209243", \
          "0.05100366, 0.05631323, 0.06083116, 0.06861794, 0.08308952, 0.09907381, 0.1169425, 0.1727144, 0.2723788, 0.443562, 0.7303773, 1.209828", \
          "0.06302302, 0.068949, 0.07412105, 0.0828507, 0.09759635, 0.1122663, 0.1283799, 0.1802976, 0.2768418, 0.446503, 0.7324926, 1.210764", \
          "0.07363744, 0.07998018, 0.08565727, 0.09530958, 0.1110063, 0.125402, 0.140482, 0.1892425, 0.2826698, 0.4502188, 0.7352456, 1.212594" \
        );
      }
      cell_fall (delay_template_13x12) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.04941781, 0.05405695, 0.05810993, 0.06538494, 0.07863631, 0.09130923, 0.1037935, 0.1382419, 0.1949327, 0.2896714, 0.4474887, 0.7104775", \
          "0.06573511, 0.07029819, 0.07432006, 0.08159547, 0.09490526, 0.1076335, 0.1201584, 0.1546734, 0.2114094, 0.3062085, 0.4640375, 0.7270375", \
          "0.08055493, 0.08529774, 0.08938105, 0.09670689, 0.1100583, 0.1228124, 0.1353547, 0.1699099, 0.226693, 0.321498, 0.4793827, 0.742334", \
          "0.09217431, 0.09715769, 0.1014478, 0.1090647, 0.122704, 0.1354864, 0.1480205, 0.1825538, 0.2393314, 0.3341478, 0.4920043, 0.7549942", \
          "0.101943, 0.107163, 0.1115992, 0.1193795, 0.1331989, 0.1462192, 0.1588562, 0.1933599, 0.2500976, 0.3448905, 0.5027493, 0.7657367", \
          "0.1179803, 0.123675, 0.1284164, 0.1365514, 0.1506438, 0.1637187, 0.1764472, 0.2113615, 0.2680727, 0.36277, 0.5205671, 0.7835498", \
          "0.1309402, 0.1370845, 0.1421319, 0.1506421, 0.1650513, 0.1782156, 0.1909538, 0.2257937, 0.2829196, 0.3775371, 0.5352288, 0.7981614", \
          "0.1514908, 0.1584316, 0.16406, 0.1733331, 0.1884615, 0.2018797, 0.2146851, 0.2494503, 0.3064007, 0.4015493, 0.5591289, 0.8219048", \
          "0.1676822, 0.1752955, 0.1814489, 0.1914637, 0.2073798, 0.2211314, 0.234064, 0.268832, 0.3256456, 0.4206056, 0.5786453, 0.8412219", \
          "0.192717, 0.2014076, 0.2084607, 0.2198379, 0.2373979, 0.2519801, 0.2653242, 0.3003589, 0.3570282, 0.4517431, 0.6096941, 0.8727144", \
          "0.211975, 0.2214998, 0.2292945, 0.2418797, 0.2610406, 0.2765693, 0.2904626, 0.3260653, 0.3828315, 0.4774472, 0.6351882, 0.8982793", \
          "0.2409006, 0.2516877, 0.2606577, 0.2752529, 0.2973437, 0.3148192, 0.3300124, 0.3673187, 0.4248125, 0.5198074, 0.6775838, 0.9403739", \
          "0.2623057, 0.274045, 0.2839218, 0.3001677, 0.3248357, 0.3441736, 0.3607349, 0.4001764, 0.4588578, 0.5546614, 0.7131595, 0.9760965" \
        );
      }
      fall_transition (delay_template_13x12) {
        index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
        values ( \
          "0.01364756, 0.01764174, 0.02159267, 0.02950883, 0.04555432, 0.06183582, 0.07825545, 0.1243215, 0.2008312, 0.3290556, 0.5427972, 0.8990556", \
          "0.01379645, 0.01778879, 0.02172214, 0.02959936, 0.04559576, 0.06185375, 0.0782618, 0.1243264, 0.200834, 0.3290784, 0.5427925, 0.8989757", \
          "0.01531505, 0.01897259, 0.02266019, 0.03018571, 0.04585627, 0.06198793, 0.07833679, 0.1243353, 0.2008371, 0.3290425, 0.5428085, 0.8990418", \
          "0.01711568, 0.02073027, 0.02436328, 0.03170024, 0.0468742, 0.06265666, 0.07875608, 0.124427, 0.200848, 0.3290456, 0.5427763, 0.8989862", \
          "0.01882751, 0.02231668, 0.02580833, 0.03298911, 0.048056, 0.06358794, 0.07951814, 0.1248644, 0.2008812, 0.3290495, 0.5427533, 0.8989852", \
          "0.02207582, 0.02541233, 0.02869671, 0.03545129, 0.04989406, 0.06522805, 0.08106257, 0.1259109, 0.2016024, 0.3291597, 0.5428044, 0.8990215", \
          "0.02504559, 0.02833061, 0.03148752, 0.03791141, 0.05173644, 0.06661147, 0.08213968, 0.1269611, 0.2023233, 0.329781, 0.5428231, 0.899002", \
          "0.03028574, 0.03363653, 0.036692, 0.04269749, 0.05551894, 0.06955166, 0.08444228, 0.1283168, 0.2036687, 0.3307996, 0.5436701, 0.8990621", \
          "0.03484834, 0.03835583, 0.04143648, 0.04724698, 0.05934343, 0.07264841, 0.08694408, 0.1297661, 0.2044285, 0.3317014, 0.5444243, 0.8997105", \
          "0.04271638, 0.04659231, 0.04986679, 0.05568335, 0.06695671, 0.07914789, 0.09241506, 0.1332181, 0.2062786, 0.3328918, 0.5457506, 0.9007295", \
          "0.04955198, 0.05375746, 0.05729259, 0.06334554, 0.07434842, 0.08583552, 0.09830471, 0.1373047, 0.2087246, 0.3342266, 0.546721, 0.9017565", \
          "0.06147383, 0.0661872, 0.07021009, 0.07694711, 0.0882272, 0.09906225, 0.1105166, 0.146661, 0.2151352, 0.3382976, 0.5491623, 0.9035872", \
          "0.0720202, 0.07708437, 0.08153524, 0.08895881, 0.1008819, 0.1117242, 0.1226865, 0.1567888, 0.2227183, 0.3438238, 0.5530922, 0.9058885" \
        );
      }
    }
  }
  pin (A) {
    direction : input;
    capacitance : 0.002798509;
    rise_capacitance : 0.002798508;
    fall_capacitance : 0.002798509;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0018777, 0.0019291, 0.0020037, 0.0020581, 0.0021085, 0.0021485, 0.0021875, 0.0022256, 0.0022626, 0.0023002");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0018356, 0.0018859, 0.0019482, 0.0019921, 0.0020361, 0.0020743, 0.0021155, 0.002161, 0.002211, 0.0022689");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0020466, 0.0021834, 0.0025605, 0.0031416, 0.0037976, 0.0043789, 0.0043862, 0.0043248, 0.0042645, 0.0042026");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0020278, 0.0021377, 0.002474, 0.0030167, 0.003653, 0.0043118, 0.0044163, 0.0043455, 0.0042644, 0.0041693");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0062285, 0.0058949, 0.0051427, 0.0041348, 0.0030243, 0.0020522, 0.0019436, 0.0019398, 0.0019379, 0.0019367");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0063621, 0.0060714, 0.0054111, 0.004487, 0.0034221, 0.0023381, 0.0020783, 0.0020708, 0.0020673, 0.0020652");
      }
    }
  }
}

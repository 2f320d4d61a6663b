/* Written by `ustrip characterize --corner tt`. Device models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section tt, cell netlists from build/extracted/. */
library ("ustrip_tt") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    default_operating_conditions : "tt_025C_1v80";
    default_max_transition : 1.5;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_leakage_power_density : 0;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_14x14") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    }
    power_lut_template ("energy_14x14") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    }
    cell ("sky130_fd_sc_hd__clkinv_2") {
        area : 5.004800;
        cell_leakage_power : 0.0122155200;
        leakage_power () {
            when : "!A";
            value : 0.0065895400;
        }
        leakage_power () {
            when : "A";
            value : 0.0178415000;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 3.0000000000;
            direction : "input";
            capacitance : 0.0055160222;
            rise_capacitance : 0.0055160222;
            fall_capacitance : 0.0055159389;
        }
        pin ("Y") {
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 3.0000000000;
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.8550000000;
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("delay_14x14") {
                    index_1 ("0.0050000000, 0.0111234347, 0.0247461600, 0.0550524591, 0.0887634731, 0.1224744871, 0.1974709399, 0.2724673927, 0.4393110220, 0.6061546514, 0.9773294956, 1.3485043397, 2.1742521699, 3.0000000000");
                    index_2 ("0.0005000000, 0.0008839639, 0.0012679278, 0.0022416048, 0.0032152817, 0.0056843859, 0.0081534901, 0.0144147816, 0.0206760731, 0.0365538041, 0.0524315351, 0.1329588001, 0.3371643132, 0.8550000000");
                    values ("0.0149025000, 0.0160099000, 0.0170866000, 0.0197220000, 0.0222732000, 0.0285666000, 0.0347482000, 0.0502578000, 0.0656839000, 0.1046980000, 0.1436620000, 0.3411020000, 0.8419340000, 2.1121100000", \
                            "0.0172989000, 0.0183938000, 0.0194690000, 0.0221266000, 0.0247133000, 0.0310901000, 0.0373340000, 0.0529344000, 0.0684080000, 0.1074810000, 0.1464770000, 0.3440190000, 0.8446010000, 2.1144600000", \
                            "0.0233633000, 0.0244032000, 0.0254368000, 0.0280337000, 0.0305979000, 0.0369900000, 0.0432762000, 0.0589767000, 0.0745171000, 0.1136850000, 0.1527290000, 0.3503790000, 0.8511420000, 2.1210800000", \
                            "0.0348881000, 0.0364557000, 0.0379248000, 0.0413087000, 0.0443294000, 0.0507789000, 0.0570096000, 0.0727068000, 0.0882917000, 0.1275620000, 0.1666730000, 0.3644650000, 0.8654010000, 2.1355200000", \
                            "0.0445077000, 0.0465718000, 0.0484968000, 0.0529221000, 0.0568517000, 0.0653668000, 0.0725657000, 0.0882655000, 0.1038200000, 0.1431010000, 0.1822450000, 0.3801330000, 0.8811610000, 2.1513600000", \
                            "0.0525765000, 0.0550682000, 0.0573994000, 0.0627443000, 0.0674749000, 0.0776922000, 0.0862767000, 0.1039970000, 0.1194880000, 0.1587280000, 0.1978730000, 0.3958170000, 0.8969040000, 2.1671400000", \
                            "0.0674586000, 0.0707715000, 0.0738664000, 0.0809644000, 0.0872486000, 0.1007590000, 0.1120410000, 0.1351800000, 0.1539010000, 0.1937150000, 0.2328040000, 0.4307550000, 0.9319220000, 2.2022300000", \
                            "0.0798909000, 0.0838915000, 0.0876204000, 0.0962037000, 0.1038080000, 0.1201850000, 0.1338300000, 0.1616800000, 0.1840670000, 0.2288970000, 0.2679040000, 0.4657560000, 0.9669550000, 2.2373000000", \
                            "0.1030520000, 0.1082710000, 0.1131910000, 0.1244380000, 0.1344930000, 0.1561660000, 0.1742700000, 0.2111730000, 0.2406660000, 0.2991160000, 0.3453410000, 0.5438320000, 1.0449500000, 2.3153200000", \
                            "0.1228900000, 0.1290890000, 0.1348510000, 0.1483150000, 0.1603380000, 0.1863510000, 0.2082280000, 0.2528530000, 0.2885190000, 0.3588810000, 0.4141090000, 0.6221350000, 1.1230300000, 2.3933600000", \
                            "0.1611540000, 0.1689490000, 0.1763100000, 0.1934850000, 0.2089310000, 0.2427260000, 0.2713500000, 0.3302410000, 0.3774600000, 0.4706230000, 0.5433100000, 0.7964870000, 1.2970500000, 2.5671000000", \
                            "0.1949270000, 0.2040250000, 0.2126450000, 0.2327260000, 0.2508640000, 0.2907770000, 0.3247620000, 0.3952760000, 0.4522070000, 0.5647660000, 0.6526040000, 0.9559420000, 1.4714200000, 2.7409800000", \
                            "0.2622930000, 0.2735720000, 0.2842740000, 0.3093450000, 0.3321210000, 0.3826060000, 0.4259760000, 0.5169500000, 0.5912370000, 0.7395860000, 0.8559120000, 1.2558700000, 1.8602200000, 3.1283200000", \
                            "0.3238520000, 0.3367860000, 0.3490930000, 0.3780420000, 0.4044150000, 0.4631400000, 0.5138770000, 0.6209800000, 0.7091210000, 0.8866690000, 1.0268200000, 1.5099100000, 2.2317100000, 3.5162900000");
                }
                rise_transition ("delay_14x14") {
                    index_1 ("0.0050000000, 0.0111234347, 0.0247461600, 0.0550524591, 0.0887634731, 0.1224744871, 0.1974709399, 0.2724673927, 0.4393110220, 0.6061546514, 0.9773294956, 1.3485043397, 2.1742521699, 3.0000000000");
                    index_2 ("0.0005000000, 0.0008839639, 0.0012679278, 0.0022416048, 0.0032152817, 0.0056843859, 0.0081534901, 0.0144147816, 0.0206760731, 0.0365538041, 0.0524315351, 0.1329588001, 0.3371643132, 0.8550000000");
                    values ("0.0110995000, 0.0124437000, 0.0137881000, 0.0171975000, 0.0206059000, 0.0292467000, 0.0378846000, 0.0597834000, 0.0816786000, 0.1371950000, 0.1927080000, 0.4742430000, 1.1881600000, 2.9985500000", \
                            "0.0111036000, 0.0124475000, 0.0137917000, 0.0172003000, 0.0206089000, 0.0292466000, 0.0378847000, 0.0597835000, 0.0816784000, 0.1371950000, 0.1927080000, 0.4742440000, 1.1881700000, 2.9985600000", \
                            "0.0117823000, 0.0129088000, 0.0140736000, 0.0172102000, 0.0206099000, 0.0292496000, 0.0378874000, 0.0597855000, 0.0816784000, 0.1371950000, 0.1927070000, 0.4742440000, 1.1881700000, 2.9985700000", \
                            "0.0183511000, 0.0193740000, 0.0200816000, 0.0221608000, 0.0245439000, 0.0313984000, 0.0389529000, 0.0597872000, 0.0816814000, 0.1371950000, 0.1927080000, 0.4742440000, 1.1881600000, 2.9985700000", \
                            "0.0240771000, 0.0253380000, 0.0265699000, 0.0294402000, 0.0320943000, 0.0375904000, 0.0438704000, 0.0621707000, 0.0823415000, 0.1371980000, 0.1927090000, 0.4742420000, 1.1881700000, 2.9985600000", \
                            "0.0294368000, 0.0309317000, 0.0322795000, 0.0355504000, 0.0385221000, 0.0451945000, 0.0507668000, 0.0668898000, 0.0853958000, 0.1373870000, 0.1927100000, 0.4742440000, 1.1881700000, 2.9985600000", \
                            "0.0401142000, 0.0419593000, 0.0437415000, 0.0478675000, 0.0515182000, 0.0596627000, 0.0667102000, 0.0818492000, 0.0971795000, 0.1430700000, 0.1942450000, 0.4742450000, 1.1881700000, 2.9985600000", \
                            "0.0493106000, 0.0516632000, 0.0538218000, 0.0588313000, 0.0632026000, 0.0726582000, 0.0807811000, 0.0981880000, 0.1129630000, 0.1535770000, 0.2007510000, 0.4742430000, 1.1881700000, 2.9985600000", \
                            "0.0671092000, 0.0701533000, 0.0731735000, 0.0798278000, 0.0855863000, 0.0981940000, 0.1085750000, 0.1303460000, 0.1483390000, 0.1864960000, 0.2260730000, 0.4762430000, 1.1881700000, 2.9985600000", \
                            "0.0822404000, 0.0860514000, 0.0897506000, 0.0978481000, 0.1049870000, 0.1202420000, 0.1330700000, 0.1589100000, 0.1798120000, 0.2232150000, 0.2601490000, 0.4883030000, 1.1881700000, 2.9985600000", \
                            "0.1113820000, 0.1163840000, 0.1210190000, 0.1318120000, 0.1414300000, 0.1621950000, 0.1792890000, 0.2138540000, 0.2411870000, 0.2957590000, 0.3401420000, 0.5396400000, 1.1894300000, 2.9985600000", \
                            "0.1374900000, 0.1432890000, 0.1487460000, 0.1615780000, 0.1731440000, 0.1982230000, 0.2191220000, 0.2614790000, 0.2947530000, 0.3599610000, 0.4117130000, 0.6109200000, 1.2090700000, 2.9985600000", \
                            "0.1900980000, 0.1971790000, 0.2040350000, 0.2201760000, 0.2348530000, 0.2673580000, 0.2950720000, 0.3518610000, 0.3968570000, 0.4841070000, 0.5514670000, 0.7915120000, 1.3089200000, 2.9985600000", \
                            "0.2391160000, 0.2471680000, 0.2548980000, 0.2733290000, 0.2903360000, 0.3284260000, 0.3612670000, 0.4296310000, 0.4845040000, 0.5914200000, 0.6733780000, 0.9562790000, 1.4554000000, 3.0240700000");
                }
                cell_fall ("delay_14x14") {
                    index_1 ("0.0050000000, 0.0111234347, 0.0247461600, 0.0550524591, 0.0887634731, 0.1224744871, 0.1974709399, 0.2724673927, 0.4393110220, 0.6061546514, 0.9773294956, 1.3485043397, 2.1742521699, 3.0000000000");
                    index_2 ("0.0005000000, 0.0008839639, 0.0012679278, 0.0022416048, 0.0032152817, 0.0056843859, 0.0081534901, 0.0144147816, 0.0206760731, 0.0365538041, 0.0524315351, 0.1329588001, 0.3371643132, 0.8550000000");
                    values ("0.0172555000, 0.0183947000, 0.0195106000, 0.0222623000, 0.0249396000, 0.0315508000, 0.0380362000, 0.0542822000, 0.0704278000, 0.1112460000, 0.1520070000, 0.3585770000, 0.8823850000, 2.2107400000", \
                            "0.0187124000, 0.0198768000, 0.0210212000, 0.0238504000, 0.0266006000, 0.0333614000, 0.0399474000, 0.0563336000, 0.0725497000, 0.1134510000, 0.1542510000, 0.3608890000, 0.8845640000, 2.2128500000", \
                            "0.0229909000, 0.0241311000, 0.0252621000, 0.0280885000, 0.0308628000, 0.0377211000, 0.0444094000, 0.0609888000, 0.0773215000, 0.1183690000, 0.1592400000, 0.3660120000, 0.8898170000, 2.2180600000", \
                            "0.0308495000, 0.0325196000, 0.0340987000, 0.0377845000, 0.0411097000, 0.0483666000, 0.0550427000, 0.0717189000, 0.0881630000, 0.1294070000, 0.1703880000, 0.3773620000, 0.9013350000, 2.2297500000", \
                            "0.0363960000, 0.0385330000, 0.0405611000, 0.0452796000, 0.0495381000, 0.0589185000, 0.0669437000, 0.0840763000, 0.1005130000, 0.1418250000, 0.1828720000, 0.3900000000, 0.9140810000, 2.2425700000", \
                            "0.0403858000, 0.0429236000, 0.0453256000, 0.0509151000, 0.0559587000, 0.0670544000, 0.0765488000, 0.0964361000, 0.1130910000, 0.1543700000, 0.1954370000, 0.4026600000, 0.9268180000, 2.2553500000", \
                            "0.0462325000, 0.0495166000, 0.0526202000, 0.0598398000, 0.0663383000, 0.0806387000, 0.0928283000, 0.1183620000, 0.1393350000, 0.1826490000, 0.2236470000, 0.4309040000, 0.9551660000, 2.2837700000", \
                            "0.0496819000, 0.0535900000, 0.0572900000, 0.0658804000, 0.0735849000, 0.0905583000, 0.1050380000, 0.1353060000, 0.1601290000, 0.2105460000, 0.2521530000, 0.4592550000, 0.9835430000, 2.3121900000", \
                            "0.0529151000, 0.0579322000, 0.0627185000, 0.0737447000, 0.0837417000, 0.1056540000, 0.1243210000, 0.1633710000, 0.1953320000, 0.2600840000, 0.3120640000, 0.5226850000, 1.0467900000, 2.3754300000", \
                            "0.0527792000, 0.0587375000, 0.0643039000, 0.0773937000, 0.0892186000, 0.1151490000, 0.1373470000, 0.1837000000, 0.2216580000, 0.2984260000, 0.3599610000, 0.5865640000, 1.1102100000, 2.4387300000", \
                            "0.0465155000, 0.0540407000, 0.0611986000, 0.0777960000, 0.0928351000, 0.1260420000, 0.1545130000, 0.2141960000, 0.2631370000, 0.3621350000, 0.4413420000, 0.7248440000, 1.2518700000, 2.5797700000", \
                            "0.0357805000, 0.0445660000, 0.0529023000, 0.0723622000, 0.0899760000, 0.1289860000, 0.1625270000, 0.2330460000, 0.2910410000, 0.4085060000, 0.5025170000, 0.8382250000, 1.3942900000, 2.7211100000", \
                            "0.0039376700, 0.0148888000, 0.0252907000, 0.0496645000, 0.0718136000, 0.1210110000, 0.1634800000, 0.2532380000, 0.3274170000, 0.4784510000, 0.5996260000, 1.0320000000, 1.7105700000, 3.0365700000", \
                            "-0.0338531000, -0.0212213000, -0.0091983700, 0.0190390000, 0.0447557000, 0.1020150000, 0.1515740000, 0.2567060000, 0.3439350000, 0.5222280000, 0.6657610000, 1.1788000000, 1.9817600000, 3.3534100000");
                }
                fall_transition ("delay_14x14") {
                    index_1 ("0.0050000000, 0.0111234347, 0.0247461600, 0.0550524591, 0.0887634731, 0.1224744871, 0.1974709399, 0.2724673927, 0.4393110220, 0.6061546514, 0.9773294956, 1.3485043397, 2.1742521699, 3.0000000000");
                    index_2 ("0.0005000000, 0.0008839639, 0.0012679278, 0.0022416048, 0.0032152817, 0.0056843859, 0.0081534901, 0.0144147816, 0.0206760731, 0.0365538041, 0.0524315351, 0.1329588001, 0.3371643132, 0.8550000000");
                    values ("0.0102743000, 0.0115695000, 0.0128654000, 0.0161538000, 0.0194446000, 0.0277925000, 0.0361424000, 0.0573187000, 0.0784961000, 0.1322020000, 0.1859110000, 0.4583080000, 1.1490600000, 2.9007000000", \
                            "0.0102712000, 0.0115667000, 0.0128627000, 0.0161517000, 0.0194422000, 0.0277931000, 0.0361423000, 0.0573186000, 0.0784962000, 0.1322030000, 0.1859100000, 0.4583070000, 1.1490600000, 2.9007000000", \
                            "0.0108106000, 0.0119375000, 0.0131026000, 0.0161611000, 0.0194442000, 0.0277902000, 0.0361399000, 0.0573170000, 0.0784960000, 0.1322020000, 0.1859110000, 0.4583060000, 1.1490600000, 2.9007100000", \
                            "0.0166874000, 0.0178255000, 0.0189154000, 0.0213429000, 0.0236517000, 0.0302293000, 0.0374604000, 0.0573761000, 0.0784974000, 0.1322030000, 0.1859110000, 0.4583050000, 1.1490600000, 2.9007000000", \
                            "0.0222695000, 0.0237059000, 0.0250615000, 0.0282006000, 0.0310519000, 0.0373303000, 0.0432382000, 0.0605229000, 0.0796704000, 0.1322050000, 0.1859120000, 0.4583070000, 1.1490600000, 2.9007100000", \
                            "0.0272430000, 0.0289212000, 0.0305141000, 0.0341572000, 0.0374622000, 0.0447842000, 0.0511504000, 0.0663398000, 0.0837147000, 0.1329070000, 0.1859120000, 0.4583070000, 1.1490600000, 2.9007000000", \
                            "0.0369015000, 0.0390366000, 0.0410732000, 0.0457515000, 0.0499525000, 0.0590929000, 0.0669899000, 0.0837577000, 0.0983667000, 0.1410290000, 0.1891200000, 0.4583070000, 1.1490600000, 2.9007100000", \
                            "0.0452684000, 0.0478761000, 0.0502680000, 0.0558756000, 0.0608383000, 0.0716529000, 0.0808400000, 0.1001710000, 0.1164610000, 0.1545880000, 0.1983490000, 0.4583150000, 1.1490600000, 2.9007000000", \
                            "0.0614535000, 0.0649266000, 0.0680224000, 0.0752699000, 0.0817228000, 0.0956795000, 0.1073840000, 0.1319030000, 0.1521060000, 0.1940260000, 0.2308870000, 0.4638260000, 1.1490600000, 2.9007100000", \
                            "0.0756468000, 0.0798138000, 0.0835133000, 0.0921656000, 0.0998558000, 0.1163850000, 0.1304580000, 0.1593780000, 0.1829880000, 0.2315130000, 0.2715310000, 0.4823550000, 1.1490800000, 2.9007000000", \
                            "0.1035080000, 0.1086210000, 0.1134380000, 0.1245590000, 0.1344810000, 0.1560410000, 0.1741970000, 0.2116420000, 0.2419940000, 0.3033600000, 0.3531070000, 0.5502520000, 1.1557700000, 2.9007000000", \
                            "0.1285440000, 0.1345180000, 0.1401580000, 0.1532260000, 0.1649310000, 0.1904290000, 0.2120940000, 0.2567770000, 0.2929080000, 0.3654830000, 0.4237390000, 0.6388590000, 1.1896400000, 2.9007100000", \
                            "0.1794080000, 0.1868490000, 0.1938520000, 0.2101760000, 0.2249610000, 0.2575310000, 0.2852980000, 0.3431070000, 0.3900330000, 0.4839700000, 0.5586450000, 0.8278870000, 1.3262300000, 2.9053500000", \
                            "0.2270660000, 0.2354260000, 0.2433680000, 0.2622040000, 0.2793080000, 0.3172770000, 0.3498960000, 0.4182790000, 0.4740810000, 0.5861480000, 0.6749960000, 0.9915550000, 1.5122300000, 2.9610400000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_14x14") {
                    index_1 ("0.0050000000, 0.0111234347, 0.0247461600, 0.0550524591, 0.0887634731, 0.1224744871, 0.1974709399, 0.2724673927, 0.4393110220, 0.6061546514, 0.9773294956, 1.3485043397, 2.1742521699, 3.0000000000");
                    index_2 ("0.0005000000, 0.0008839639, 0.0012679278, 0.0022416048, 0.0032152817, 0.0056843859, 0.0081534901, 0.0144147816, 0.0206760731, 0.0365538041, 0.0524315351, 0.1329588001, 0.3371643132, 0.8550000000");
                    values ("0.0155895839, 0.0156955588, 0.0157802757, 0.0159303621, 0.0160255485, 0.0161580505, 0.0162244925, 0.0163065266, 0.0163342006, 0.0163658488, 0.0163695970, 0.0164144412, 0.0162579351, 0.0149937990", \
                            "0.0151879677, 0.0152907386, 0.0153799555, 0.0155581219, 0.0156876884, 0.0158948903, 0.0160128123, 0.0161646864, 0.0162316005, 0.0163069887, 0.0163371968, 0.0163676410, 0.0162579349, 0.0150657988", \
                            "0.0148362653, 0.0149122882, 0.0149826951, 0.0151381815, 0.0152666679, 0.0155068099, 0.0156679319, 0.0159049460, 0.0160301801, 0.0161808083, 0.0162453964, 0.0163262406, 0.0161067345, 0.0147777984", \
                            "0.0146238464, 0.0146686213, 0.0147112542, 0.0148102206, 0.0148996470, 0.0150931690, 0.0152478110, 0.0155233451, 0.0156984392, 0.0159412274, 0.0160617955, 0.0162524397, 0.0161229336, 0.0149037975", \
                            "0.0145869274, 0.0146134143, 0.0146405132, 0.0147059996, 0.0147675260, 0.0149077680, 0.0150307300, 0.0152778241, 0.0154566982, 0.0157374663, 0.0158943945, 0.0161750387, 0.0161265326, 0.0149577965", \
                            "0.0146095344, 0.0146254733, 0.0146423122, 0.0146852986, 0.0147284650, 0.0148323470, 0.0149268690, 0.0151340031, 0.0152984772, 0.0155832053, 0.0157575935, 0.0160976377, 0.0161085316, 0.0149757955", \
                            "0.0147388082, 0.0147402031, 0.0147425700, 0.0147533364, 0.0147675228, 0.0148148848, 0.0148665668, 0.0149955808, 0.0151146949, 0.0153609031, 0.0155379913, 0.0159500355, 0.0160491294, 0.0150117932", \
                            "0.0149229099, 0.0149113989, 0.0149047478, 0.0148910342, 0.0148852406, 0.0148894026, 0.0149090445, 0.0149804586, 0.0150570927, 0.0152458809, 0.0154029891, 0.0158330333, 0.0160023271, 0.0150117910", \
                            "0.0154255550, 0.0153942259, 0.0153657228, 0.0153127692, 0.0152684556, 0.0152011576, 0.0151621196, 0.0151269737, 0.0151341277, 0.0151976359, 0.0152877841, 0.0156548283, 0.0159033222, 0.0150297860", \
                            "0.0160016220, 0.0159536609, 0.0159096778, 0.0158155043, 0.0157470707, 0.0156156926, 0.0155271546, 0.0153994887, 0.0153423828, 0.0153072510, 0.0153237792, 0.0155702233, 0.0158277172, 0.0150477811", \
                            "0.0174309730, 0.0173428899, 0.0172657868, 0.0171005132, 0.0169647596, 0.0167126016, 0.0165313636, 0.0162301777, 0.0160452717, 0.0157944999, 0.0156801681, 0.0156098123, 0.0157647062, 0.0151017700", \
                            "0.0189831020, 0.0188620789, 0.0187532958, 0.0185189022, 0.0183275286, 0.0179580106, 0.0176905525, 0.0172318666, 0.0169337407, 0.0164849689, 0.0162381571, 0.0158420013, 0.0158042951, 0.0151737590", \
                            "0.0226763174, 0.0224935543, 0.0223266312, 0.0219581376, 0.0216497640, 0.0210426460, 0.0205915880, 0.0198015221, 0.0192699361, 0.0184165243, 0.0178941325, 0.0167743767, 0.0161714706, 0.0154437345", \
                            "0.0265531328, 0.0263212298, 0.0261067867, 0.0256263331, 0.0252176995, 0.0243965615, 0.0237745034, 0.0226678175, 0.0219133916, 0.0206787398, 0.0198957080, 0.0180613522, 0.0168194460, 0.0158217099");
                }
                fall_power ("energy_14x14") {
                    index_1 ("0.0050000000, 0.0111234347, 0.0247461600, 0.0550524591, 0.0887634731, 0.1224744871, 0.1974709399, 0.2724673927, 0.4393110220, 0.6061546514, 0.9773294956, 1.3485043397, 2.1742521699, 3.0000000000");
                    index_2 ("0.0005000000, 0.0008839639, 0.0012679278, 0.0022416048, 0.0032152817, 0.0056843859, 0.0081534901, 0.0144147816, 0.0206760731, 0.0365538041, 0.0524315351, 0.1329588001, 0.3371643132, 0.8550000000");
                    values ("-0.0027583267, -0.0026690467, -0.0025938427, -0.0024517868, -0.0023537949, -0.0022081391, -0.0021318913, -0.0020501538, -0.0020033363, -0.0019660415, -0.0019302228, -0.0019124452, -0.0017508555, -0.0017153123", \
                            "-0.0033779588, -0.0032667188, -0.0031682768, -0.0029649129, -0.0028118050, -0.0025563132, -0.0024089654, -0.0022276519, -0.0021376703, -0.0020420916, -0.0020020609, -0.0019617292, -0.0019157734, -0.0018816863", \
                            "-0.0040668369, -0.0039611949, -0.0038627530, -0.0036448270, -0.0034630091, -0.0031233673, -0.0028967835, -0.0025719740, -0.0024039085, -0.0022104998, -0.0021239390, -0.0019931394, -0.0019542215, -0.0019129345", \
                            "-0.0046252872, -0.0045414073, -0.0044694073, -0.0043154354, -0.0041478554, -0.0038241256, -0.0035796498, -0.0031415843, -0.0028727008, -0.0025320161, -0.0023669573, -0.0020999337, -0.0019714119, -0.0019267408", \
                            "-0.0048055036, -0.0047617276, -0.0047178797, -0.0045932297, -0.0044756898, -0.0042117560, -0.0039909502, -0.0035537667, -0.0032541212, -0.0028258845, -0.0025979877, -0.0022157101, -0.0020282742, -0.0019548032", \
                            "-0.0048753440, -0.0048402800, -0.0048045320, -0.0047133621, -0.0046253242, -0.0044165784, -0.0042230606, -0.0038253871, -0.0035350116, -0.0030645648, -0.0027991021, -0.0023164564, -0.0020803846, -0.0019748015", \
                            "-0.0048527368, -0.0048399928, -0.0048208409, -0.0047725289, -0.0047219670, -0.0045925292, -0.0044688874, -0.0041708619, -0.0039187184, -0.0034523396, -0.0031490049, -0.0025225573, -0.0021727794, -0.0020176064", \
                            "-0.0047331456, -0.0047342977, -0.0047304997, -0.0047137418, -0.0046857878, -0.0046104940, -0.0045340302, -0.0043178327, -0.0041178712, -0.0037027745, -0.0034013117, -0.0026973741, -0.0022643642, -0.0020561992", \
                            "-0.0043392535, -0.0043517275, -0.0043661635, -0.0043972316, -0.0044162757, -0.0044340779, -0.0044243761, -0.0043488126, -0.0042481030, -0.0039709763, -0.0037284816, -0.0029959779, -0.0024338181, -0.0021342670", \
                            "-0.0038104693, -0.0038572153, -0.0038998393, -0.0039644414, -0.0040248135, -0.0041111777, -0.0041573839, -0.0041871744, -0.0041623889, -0.0040205861, -0.0038491014, -0.0031963738, -0.0025722759, -0.0022030649", \
                            "-0.0024766734, -0.0025536774, -0.0026299254, -0.0027832675, -0.0029094116, -0.0031388218, -0.0032963580, -0.0035297285, -0.0036504730, -0.0037539202, -0.0037431935, -0.0033880058, -0.0027844460, -0.0023255409", \
                            "-0.0009620476, -0.0010820339, -0.0011863133, -0.0014181588, -0.0016082839, -0.0019696178, -0.0022277380, -0.0026471925, -0.0028971050, -0.0032221503, -0.0033562515, -0.0033420739, -0.0028832341, -0.0024077510", \
                            "0.0026891335, 0.0025068835, 0.0023401494, 0.0019680534, 0.0016536329, 0.0010288995, 0.0005626363, -0.0002437588, -0.0007678797, -0.0015544774, -0.0019915546, -0.0027381830, -0.0027968071, -0.0024649461", \
                            "0.0065495664, 0.0063179784, 0.0061032564, 0.0056181923, 0.0052007542, 0.0043506680, 0.0036982398, 0.0025322353, 0.0017471378, 0.0005148332, -0.0002160725, -0.0017151657, -0.0023965322, -0.0023713371");
                }
            }
        }
    }
}

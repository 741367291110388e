* bare QAF, ideal elements, R_I = R_Q = 52.6 ohm, L = 141 pH, C = 204 fF, no load
Vinp inp 0 dc 0 ac 0.5
Vinn inn 0 dc 0 ac 0.5 180
C1 ip inp 204f
L1 inn i_pos_mid 141p
R1 i_pos_mid ip 52.6
C2 in inn 204f
L2 inp i_neg_mid 141p
R2 i_neg_mid in 52.6
L3 inp qp 141p
R3 inn q_pos_mid 52.6
C3 qp q_pos_mid 204f
L4 inn qn 141p
R4 inp q_neg_mid 52.6
C4 qn q_neg_mid 204f
.control
set num_threads=1
ac lin 1 24e9 24e9
let ratio = (v(ip) - v(in))/(v(qp) - v(qn))
let phase_deg = 180/pi*ph(ratio)
let ratio_db = 20*log10(mag(ratio))
echo "phase_deg = $&phase_deg"
echo "ratio_db = $&ratio_db"
.endc
.end

* Phasors of an off stack's outer device: drain, mid node, end and body
.subckt phasors d m e b d_c d_s m_c m_s e_c e_s b_c b_s
Bd_c d_c 0 V = v(d) * cos(2 * pi * fc * time)
Bd_s d_s 0 V = v(d) * sin(2 * pi * fc * time)
Bm_c m_c 0 V = v(m) * cos(2 * pi * fc * time)
Bm_s m_s 0 V = v(m) * sin(2 * pi * fc * time)
Be_c e_c 0 V = v(e) * cos(2 * pi * fc * time)
Be_s e_s 0 V = v(e) * sin(2 * pi * fc * time)
Bb_c b_c 0 V = v(b) * cos(2 * pi * fc * time)
Bb_s b_s 0 V = v(b) * sin(2 * pi * fc * time)
.ends phasors

alter @vin[pwl] = [ 0 0 {t_first} 0 {t_first_end} {v_first_end} {t_second} {v_first_end} {t_second_end} {v_second_end} {t_stop} {v_second_end} ]
alter cload {load}
tran {print_step} {t_stop} 0 {step}
meas tran delay_{first_edge} trig v({related}) val={in_first} {in_first_edge}=1 targ v({output}) val={out_first} {first_edge}=1
meas tran transition_{first_edge} trig v({output}) val={first_from} {first_edge}=1 targ v({output}) val={first_to} {first_edge}=1
meas tran delay_{second_edge} trig v({related}) val={in_second} {in_second_edge}=1 targ v({output}) val={out_second} {second_edge}=1
meas tran transition_{second_edge} trig v({output}) val={second_from} {second_edge}=1 targ v({output}) val={second_to} {second_edge}=1
meas tran settled_first find v({output}) at={t_second}
meas tran settled_second find v({output}) at={t_settled}
print delay_{first_edge} transition_{first_edge} delay_{second_edge} transition_{second_edge} settled_first settled_second
destroy all

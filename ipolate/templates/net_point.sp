${alters}
alter @vin[pwl] = [ ${pwl} ]
tran ${step} ${stop} 0 ${step}
write ${raw} v(${related_node}) v(${output_node}) v(${far_node})
destroy all

* th_fc_stage, extracted by Magic
* th_out_stage, extracted by Magic
* th_bias
* th_cmfb
* th_sampler

.include ../build/hand/models.spice
.include ../circuits/ota_core.spice
.include ../circuits/error_amp.spice
.include ../circuits/cmfb.spice
.include ../circuits/trim_dac.spice
.include ../circuits/bias.spice
.include ../circuits/settle.spice
.include ../circuits/pseudo_res.spice
.include ../circuits/ota.spice
.include ../circuits/channel.spice

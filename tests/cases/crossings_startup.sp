bias start-up case, figures printed by its post script only

vsupply vin 0 pwl(0 0 10u {vdd})
rload vin 0 10k

.tran 10n 20u
.end

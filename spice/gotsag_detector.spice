.include gotsag_comparator.spice

.subckt gotsag_detector vin vss vout vuds vovs nbias uds ovs

* undershoot: uds high while vout < vuds
XUDS vin vss vuds vout nbias uds gotsag_comparator

* overshoot: ovs high while vout > vovs
XOVS vin vss vout vovs nbias ovs gotsag_comparator

.ends gotsag_detector

# Well of the incoming switch on a down-step

## Failure

On a down-step into rail n, ABOVEn falls at the same decoder edge that selects switch n. The output tie Md let go at once and the rail tie Mc came on, so VMAXn went to VRn while OUT was still at the rail above. OUT minus VMAX2 reached 0.70 V on the VR1 to VR2 step at tt.

## Fix

ABOVEn is stretched in the well domain (ABOVED, a weak pull-up into a 10 um by 10 um cmim, several ns at tt). While the switch is selected and ABOVED is still high, Md holds the well on OUT and Mc waits. By the time ABOVED falls, the switch has pulled OUT down to its rail. The stretch only delays the rail tie, so a longer stretch at a slow corner does no harm while the switch stays selected.

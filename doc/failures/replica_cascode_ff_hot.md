# Replica cascodes of bias_gen in triode at ff_hot

## 1. Failure

At ff_hot the replica cascodes XMR1C and XMR2C of bias_gen sit 129.5 mV below saturation (Vds - Vdsat), while every device of the four gain cells keeps 214 mV or more.

## 2. Run

`signoff sim signoff/tma.toml margins --corner ff_hot` (trim code 2), with the same bench at tt and ss_cold for comparison (53.3 and 257.6 mV on the same devices), on the circuits of revision adac350, which are those of dcc3dfe. Every figure in sections 1 to 4 is from the schematic cells. Section 5 rests on the clamp of revision 353a245 and on the margins bench over the 48 crossings on revisions 4bb30d6 and c2949b2 ("vcas clamp too soft, and a replica cascode out of saturation under it"). All of these revisions are earlier than this release.

## 3. Cause

The replica CS gate is tied to the top of its stack, so the cascode drain sits one CS gate voltage above ground. The cascode gate is at VDD through the vcas filter, so the cascode needs a drain of about VDD - Vth + Vdsat, which the CS gate voltage of about 0.6 V at ff and 85 C does not reach.

## 4. Fix

None on revision adac350. The replica CS still carries its current and sets vb1 and vb2. Its margin is 191 mV against 239 mV in the cells' CS, so its Vds is somewhat lower than theirs and the cells run slightly above the replica's density. The headroom, gain and ripple rows hold at ff_hot. A level shift in the diode connection, or a vcas below VDD for the replica alone, would put the replica cascode back in saturation; the corner work takes this up.

## 5. Later change

The vcas clamp of bias_gen ("vcas clamp too soft, and a replica cascode out of saturation under it") now holds vcas near vb1 plus one sense Vgs wherever VDD would otherwise take the replica cascodes out of saturation. Both replica cascodes stay saturated at all 48 crossings.

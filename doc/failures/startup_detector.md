# Start-up injector left on in operation

## 1. Failure

After the multiplier moved to moderate inversion, its start-up injector XMSI still drew 11.5 uA at ss, 1.14 V and -40 C and 15.9 uA at 1.26 V in steady operation, which raised the bias current and its supply slope. A first replacement then left the injector drawing 2.6 to 11 uA at ff and -40 C.

## 2. Run

Scratch runs, not kept in the repository: operating points of the whole amplifier at 1.14 and 1.26 V at ss and ff, -40 C, reading the current of every start-up device. They ran on drafts of bias_gen between revisions 7d7caa3 and 353a245, which were never committed, with the schematic cells. The fix is in revision 353a245. The currents after it are from the margins bench over the 48 crossings on revision 4bb30d6, whose circuits are those of d9b5fc8, with the gain cells extracted and bias_gen from its schematic. All of these revisions are earlier than this release.

## 3. Cause

The first start-up sensed nbias with a small nmos against a weak pull-up. With the wider MN1, nbias fell to 0.52 V, too low to hold the kick node down. The replacement sensed the multiplier current with one pmos finger against an nmos pull-down of w=0.15u l=10u, which at ff and -40 C sank as much as the finger gave.

## 4. Fix

The detector XMSD is one unit pmos finger of the mirror, which could carry about 7 uA, against a pull-down XMSW of w=0.15u l=20u, so sense sits near VDD whenever the multiplier runs and 0.7 to 1.9 uA flows. The kick is NOR(sense, en_b), so it is low whenever the multiplier runs or the amplifier is disabled. XMSI carries 0.7 nA or less at every crossing (margins bench over the 48 crossings on revision 4bb30d6, before the first release, gain cells extracted, bias_gen from its schematic). The planted fault startup_gate now moves the en_b input of this NOR to en.

# Element: charge balance of the OTA_CAL input network

We write one side of the differential element (p); the n side is its mirror. Nodes:

| Node | Meaning |
|---|---|
| t | top plates of C_DAC and C_CAL (element_caps) |
| c | calibration bus, top plate of C_REF (calref), reset to vrefn by S8 while p1e is high |
| x | calibration input: S4 from t, S5 from c, S6 to vrefn, S7 to s |
| s | integrator node: C_HOLD to h, C_OS to the amplifier input g |
| g | OTA_CAL input gate (inn for the p side) |
| h | output plate of C_HOLD, joined to V_OC by Sh in phase 2 only |
| f | plate of C_F, whose other plate is V_OC; f goes to g in phase 1 and to vrefn in phase 2 |

In calibration the amplifier's loop is closed through C_HOLD and C_OS in phase 2 and through C_F in phase 1.
Out of calibration it is closed through C_HOLD and C_OS only.

## Calibration mode (S4 and S5 closed, S7 closed while p7 is high, S6 open)

Phase 1. S8 holds t, c, x and s at vrefn. Sh is open, so C_HOLD's charge q_H is frozen whatever s and
the output do. C_F joins g and the output, and the amplifier drives g to its own virtual ground g1
(offset and V_OC/A included). C_OS is charged to g1 - vrefn, the charge coming through C_F from the
output. The element's and C_REF's bottom plates return to their phase-1 references, and the C_CAL
plate to vcm, against the reset.

End of phase 1. S8 opens while p1e falls. This single shared switch sets the sampling instant of every
calibration. Then C_F leaves g, and g holds C_OS's charge. Then S7 opens, so s floats with C_OS.

Phase 2 starts in the hold connection. Sh joins h to s, whose charge is conserved, and the bottom plates and the
C_CAL plate switch while {t, c, x} float on their own. The C_CAL plate's kick on V_OC settles in this fast loop
and V_OC returns to its held value. When p7 rises, S7 joins x to s, and the isolated set
{t, c, x, s, C_OS's s plate, C_HOLD's s plate} holds the bottom-plate charge

    Q_in = C_DAC (vrefn - vrefp) + C_REF (vrefp - vrefn) + C_CAL (V_OC+ - vcm)

for d = +1 on the element and -1 on C_REF. Node g is isolated too (the gate draws nothing), so C_OS
keeps g1 - vrefn and s settles to

    s = g2 - (g1 - vrefn) = vrefn + (g2 - g1)

The offset appears in g1 and g2 alike and cancels. Only the change of the virtual-ground error between the
phases, (ΔV_OC)/A, remains. The charge that the top plates leave behind is therefore C_top (g2 - g1),
and all of Q_in minus that ends on C_HOLD, since C_OS's charge cannot change:

    Δq_H = Q_in - C_top (g2 - g1),    ΔV_OC = -Δq_H / C_HOLD

Sh opens at the end of phase 2 with the new charge on C_HOLD. Over a cycle C_HOLD gains Δq_H and nothing
takes it back in phase 1, so the network integrates. Its only input is the difference charge, and the
loop settles where Q_in = 0, with the pole 1 - C_CAL/C_HOLD at full settling.

C_OS never carries the integrated charge. It is recharged every phase 1 to the amplifier's virtual
ground and then only shifts the level, so the hazard of a series capacitor that sees the same two
voltages every cycle and integrates nothing does not arise.

## Use mode (S6 closed; S4, S5, S7 open)

x is clamped to vrefn by S6. s floats with C_HOLD and C_OS only. Sh stays closed and C_F sits on vrefn, so the
amplifier is a plain capacitive loop from the output through C_HOLD, s and C_OS to g, with no switch toggling on it.
Two charges are conserved from the moment of leaving calibration: the total on s, fixed when S7 opened with s at
vrefn, and the total on g, fixed when C_F left it with g at its phase-1 level g1. With g at its virtual ground g_u
the loop settles at

    s = vrefn + (g_u - g1),    V_OC = s + V_HOLD

which is the phase-2 value of the last calibration cycle with g2 replaced by g_u. V_OC therefore holds through use
without being refreshed. The C_CAL plates read it in phase 2.

## Mode changes

Both transitions happen in phase 1, after dclk. Entering calibration, S3 opens, then S4 and S5 close while Sh's
use-mode gate opens and C_F's input gate closes (s45 rises), then S6 opens and S7 closes. s joins x while S8 holds
both at vrefn, and with h floating the charge that moves is C_OS's, supplied through C_F.

Leaving calibration, S6 closes and S7 opens first, so s floats at vrefn. One step later s45 falls: S4 and S5 open,
C_F leaves g and Sh closes for good. The output then steps by about the amplifier's offset to meet h, but s and g
are both isolated by then, so neither held charge changes. S4's and S5's injection goes to vrefn through S6. S7's
own injection lands on s and is shared by C_HOLD and C_OS, which is why S7 is kept small (1 um).

## Common mode after reset

rst_n closes S6 and S7, which puts s at vrefn, and shorts V_OC+ to V_OC- while Sh joins h to the output.
C_HOLD is then cleared to zero differential with s at 0.45 V and h at the output common mode (vocm, 0.9 V).
The amplifier input g has no DC path of its own. During reset C_F is refreshed to vrefn in every phase 2 and
joined to g in every phase 1, so g converges to vrefn and keeps that charge through use. In calibration the
same refresh holds it there. The output common mode is set by the triode devices
against their replica at vocm.

## Where the offset goes

Into C_OS, every phase 1. The held value V_OC carries no offset term, because s is referred to the same
gate voltage in both phases. The charge injected by S8 at the sampling instant is the same for every
element, since S8 is shared, so it offsets all elements alike and gives a gain error, not a mismatch.
Sh toggles every cycle and its injection lands on C_HOLD's output plate. That error is differential only
through the mismatch of the two sides' switches, which are small lvt gates.

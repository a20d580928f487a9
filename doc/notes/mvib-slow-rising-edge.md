# Slow rising edge

The rising edge of slow took 0.95 ns from 10 to 90% at tt against 0.16 ns for the falling edge. The comparator's second stage pulls comp up with a pfet that carries tens of microamps, but comp falls on the 2 uA sink alone, at about 0.13 V/ns, and the output inverter followed that ramp.

## Pull-down mirrored from the pair

The first fix mirrored the current of the other half of the input pair (a copy of the diode xmc3) onto comp through a 1:6 nfet mirror, as in a symmetrical amplifier. The rising edge came to 0.32 ns, but the multivibrator drew 46 uA against 38 uA. The input pair does not steer. Its drains sit a pfet threshold (about 1 V) below VDD, so the half with the higher gate runs in deep triode, and while c1 is low both halves carry 2 uA. The mirror then sank 13.5 uA against the pull-up for the whole half period.

## Pull-down driven by slow

An nfet of 0.42/1 um driven by slow was then put on comp, to make the output regenerative on the rising edge. It was stronger than the pull-up at the c1 level that the pair leaves, so comp stayed low, slow stopped and the block drew 15 uA more.

## Schmitt trigger

A Schmitt trigger driving slow directly gave 0.52 ns, because its small feedback devices leave the regeneration weak against the load. The trigger now drives an internal node, and two inverters sized like the old output stage drive slow. Supply current is unchanged, because comp still moves between the rails on the same currents.

| corner | rise 10 to 90% | fall 90 to 10% | multivibrator supply |
|---|---|---|---|
| tt | 0.051 ns | 0.041 ns | 38.2 uA |
| ss_cold | 0.055 ns | 0.046 ns | 37.0 uA |

The edges are taken on slow in the core deck, with the sampler and the synchroniser's first stage as the load, with the step held to 20 ps.

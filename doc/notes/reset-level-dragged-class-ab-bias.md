# Reset level dragged the class-AB bias

## What was seen
In the first comparator-mode run at typical, gn sat at 0.14 V through the whole
settle slot although rst tied it to its quiescent level (0.76 V). vabn had fallen
from 1.72 V to 0.96 V with it, and the first decision was taken from a stuck state.

## Cause
rst tied gp and gn to the middle nodes of the two class-AB bias stacks. Such a
diode node sinks any current but sources only its own 2 uA. With gn low, the NMOS
cascode under it was in triode and asked for more than that, so the stack gave up
its node, vabn followed, the class-AB NMOS lost its drive and gn could not rise.

## Fix
The reset levels vqp and vqn now come from diodes of their own (1 uA each, replicas
of the output devices at 1/80), apart from the class-AB stacks. A reset can still
pull them, but vabp and vabn stay, so the class-AB devices bring gp and gn back.
The rst switches were also made four times wider. In the rerun gp and gn stood at
2.54 V and 0.74 V at the end of every rst pulse.

## Run
The runs behind these figures were recorded by bench only, not by corner and
commit, and the circuit has changed since, so they cannot be rerun as they
were.

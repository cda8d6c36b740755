Clock: code buffer nets named like core nodes
=============================================

In a draft of the two-core dcc the inverted code bits were named ``a0`` to ``a5`` and core a's nodes ``a1`` to ``a4``. Codes 2 and 3 gave 28 % and 4 gave 48 % at tt, against 41 % at code 0 (scratch deck of the dcc alone, schematic).

Cause. ``a1`` and ``a2`` were both a code buffer output and a node of the delay core, so bits 1 and 2 shorted a core node to a static level.

Fix. The code nets are ``cn`` (inverted) and ``cp`` (true) and the core nodes ``fa``, ``ra``, ``ea``, ``na``, ``pa`` and their ``b`` twins. The bench's code sweep checks every code, so a short like this shows as a step far above 0.4 %.

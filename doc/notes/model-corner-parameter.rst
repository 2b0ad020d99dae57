Icarus could not choose a parameter set by a string
===================================================

The model's parameters default to the set of the corner that its CORNER parameter names. With
CORNER declared as a ``string`` and the set chosen by a function in the generated package,
Icarus 13.0 stopped on an internal assertion while it evaluated the function for a parameter
default (``net_func_eval.cc`` for a ``case`` on the string, ``eval_tree.cc`` for an ``if``
with ``==``).

Fix: CORNER is a packed vector of 64 bits holding the name as a string literal, which the
``case`` compares as a number, so names are at most eight characters. A corner without a set
gives zero delays, and the model stops at time zero with a fatal message.

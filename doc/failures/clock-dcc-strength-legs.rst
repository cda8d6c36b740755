Clock: dcc by drive-strength legs
=================================

The first dcc trimmed one inverter's pull-up and pull-down strength with complementary binary legs (a code-gated switch in series with a driver device) and read the node with a plain inverter. With a 2-fin main device and 1-fin legs, the duty ran from 12 % to 86 % at ff over the code. With a 16-fin main device and a 48-fin RVT capacitor on the node, 16 codes around the middle moved the duty by 2.7 % at ss and 1.1 % at ff. These figures come from scratch decks of the dcc alone, driven through two inverters from a 50 Ω source with 15 ps edges (schematic), not kept in the project.

Cause. The code moves the reading inverter's threshold as well as the edge's delay, and near threshold at ss both grow, so the step at ss was 2.4 times the step at ff. The range must reach ±8 % at the corner with the smallest step and the step must stay under 0.4 % at the corner with the largest, which needs a ratio under 1.6. Wide legs to keep the curve straight also needed a main device of about 64 fins and hundreds of femtofarads of load.

Fix. The code now switches MOS varactors (source and drain driven by the code, gate on the delayed node), which change only the charge that an edge must move. The step of an RVT NMOS varactor on a falling edge hardly moves over the corners, and the final dcc's largest step is 0.30 % at ff and 0.36 % at ss.

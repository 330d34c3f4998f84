Fast OTA: folding current below the tail current
================================================

With 54 uA in each folding source against a 75 uA tail, the input pair could
steer the whole tail into one side near the edge of the output window. The
folding node collapsed and the pulse overshot by 9%.

Fix: tail 50 uA, folding sources 59 uA, so each folding branch keeps current at
full steering.

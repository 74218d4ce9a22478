STAGE_PORTS = ["a", "b", "p", "n", "vctl", "vss"]
STARTUP_PORTS = ["a", "b", "lead", "stall", "vctl", "vss"]


class Nets:
    """Net names of the ring, shared by the netlister and the tiler."""

    def __init__(self, design):
        self.stages = design.stages
        self.crossed = design.closure == "crossed"

    def ports(self):
        count = range(self.stages)
        return [f"p{k}" for k in count] + [f"n{k}" for k in count] + ["stall", "vctl", "vss"]

    def inputs(self, k):
        if k > 0:
            return f"p{k - 1}", f"n{k - 1}"
        last = self.stages - 1
        if self.crossed:
            return f"n{last}", f"p{last}"
        return f"p{last}", f"n{last}"

    def lead(self):
        # The start-up device compares stage 0's input a with the node two
        # stages up its own chain: equal to a in the stopped pattern, and
        # ahead of it by two stage delays while the ring runs.
        side = self.inputs(0)[0][0]
        return f"{side}{self.stages - 3}"


from dataclasses import dataclass


@dataclass(frozen=True)
class Solver:
    """Integration method, largest time step and tolerances of one transient run."""

    method: str
    timestep: float
    reltol: float
    vntol: float = 1e-6

    @property
    def name(self):
        return f"{self.method}_{self.timestep * 1e6:g}us_reltol_{self.reltol:g}_vntol_{self.vntol:g}"

    def fields(self):
        return {"method": self.method, "timestep": f"{self.timestep:.6g}", "reltol": f"{self.reltol:g}",
                "vntol": f"{self.vntol:g}"}


# The setting of every transient bench whose figure is a frequency, a Q or a level. The convergence
# bench holds it against the tightest setting of its ladder.
CONVERGED = Solver("trap", 0.5e-6, 1e-4)

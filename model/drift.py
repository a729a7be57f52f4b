from dataclasses import dataclass

LOW = 85.0
HIGH = 125.0


@dataclass(frozen=True)
class Drift:
    """A quantity known at 85 C and 125 C, straight between them and beyond."""

    at_85: float = 0.0
    at_125: float = 0.0

    def at(self, temperature):
        return self.at_85 + (temperature - LOW) * (self.at_125 - self.at_85) / (HIGH - LOW)

    def plus(self, other):
        return Drift(self.at_85 + other.at_85, self.at_125 + other.at_125)

"""Layout generation"""

from .devices import Bar, Diff, Gate, Row, Schematic
from .frame import Canvas, Geometry, LayoutError, draw_frame
from .rings import draw_bars, draw_rings
from .rules import Rules, RulesError
from .wiring import metal1, metal2, pin, rail_pins, via1

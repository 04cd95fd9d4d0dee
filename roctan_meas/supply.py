"""Supply current of the encoder's routed netlist on the kit's cells, simulated beside a turn."""

from roctan_meas import side_deck
from roctan_meas.transitions import RecordError

DECK = side_deck.ROOT / "benches" / "encoder_supply.sp"
NETLIST = side_deck.ROOT / "build" / "encoder" / "encoder_cells.sp"
CODE_END = 4            # octant 0 with t1 to t4 tripped

# The figure is a mean over 16 clocks, which these tolerances moved by 0.6% against those of
# sign-off (7.287 against 7.331 uA at 10 MHz, tt) in a third of the run time. KLU, because
# Sparse 1.3 spent 719 of 878 s refactoring the cold logic's matrix at ss_cold.
OPTIONS = ".option reltol=1e-3 abstol=1e-12 chgtol=1e-15 klu\n"


def encoder_current(folder, clock_hz):
    """Mean supply current in uA of the encoder at clock_hz, at the corner of the run in folder."""
    if not NETLIST.exists():
        raise RecordError(f"{NETLIST} is missing, make builds it from the stock flow's run")
    kit = side_deck.kit_folder(side_deck.header(folder / "run.sp", folder, cells=False))
    cells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    extra = [f".include {cells}\n", OPTIONS, f".param clock_hz={clock_hz:.8g}\n"]
    _, output = side_deck.run(folder, "encoder_supply", DECK, extra, cells=False)
    code = side_deck.printed(output, "code_end")
    if code != CODE_END:
        raise RecordError(f"the encoder ended on code {code:g}, not {CODE_END}, so its logic did not run")
    return side_deck.printed(output, "idd_encoder_ua")

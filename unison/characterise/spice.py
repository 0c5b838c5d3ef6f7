# ngspice runs of the decks

from ..formats import ngspice


def run(deck, folder, netlist, cell, may_fail=()):
    # Run the deck in a fresh folder beside the cell's netlist
    done = ngspice.run(deck.text, folder, "deck", files={f"{cell}.spice": netlist})
    return ngspice.read_measures(done.log, deck.measures, str(done.log_path), may_fail), done.cpu_s

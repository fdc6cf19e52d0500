VDD = 1.2


def toy_deck(control, zero, weights):
    """An ideal comparator whose decision is 1 while inp - inn exceeds zero plus the weights of the
    trim bits that are high, with the sources that the comparator decks alter."""
    trims = " + ".join(f"{weight:.9g} * (v(trim{bit}) > {VDD / 2:g})" for bit, weight in enumerate(weights))
    return "\n".join([
        "ideal comparator",
        f"vinp inp 0 {VDD / 2:g}",
        f"vinn inn 0 {VDD / 2:g}",
        *(f"vtrim{bit} trim{bit} 0 0" for bit in range(len(weights))),
        f"bdecision decision 0 v = (v(inp) - v(inn) > {zero:.9g} + {trims}) ? {VDD:g} : 0",
        "rdecision decision 0 1meg",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])

VDD = 1.2


def toy_deck(control, zero, weights, curvature=0.0):
    """An ideal comparator whose decision is 1 while inp - inn exceeds zero plus the weights of the
    trim bits that are high, and curvature times the code's square less the squares of its set bits,
    with the sources that the comparator decks alter."""
    high = [f"(v(trim{bit}) > {VDD / 2:g})" for bit in range(len(weights))]
    code = " + ".join(f"{1 << bit} * {level}" for bit, level in enumerate(high))
    squares = " + ".join(f"{4 ** bit} * {level}" for bit, level in enumerate(high))
    trims = " + ".join(f"{weight:.9g} * {level}" for weight, level in zip(weights, high))
    trims += f" + {curvature:.9g} * (({code}) * ({code}) - ({squares}))"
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

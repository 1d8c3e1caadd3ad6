"""The two resistor films moved apart in a copy of the corner's model header.

    python3 -m nonaramp.films HEADER FOLDER HIGH_PO HEAD GENERIC_PO

Each factor multiplies the kit's nominal value of that film (1.138 is +13.8%). The command
writes the edited parameter file and header into FOLDER and prints the new header's path.
"""
import collections
import os
import re
import sys

HIGH_PO = "sw_sky130_fd_pr__res_high_po_rs"
HEAD = "sw_poly_head_res"
GENERIC_PO = "sw_rp1"
FILMS = (HIGH_PO, HEAD, GENERIC_PO)

# .param NAME = {NOMINAL+corner_factor*DELTA} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,SIGMA,1)
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}(.*)$")
SIGMA = re.compile(r"GAUSS\(0,([0-9.eE+-]+),1\)")
INCLUDE = re.compile(r"^\.include\s+(\S*/parameters_res_(?:nom|high|low)\.spice)\s*$", re.IGNORECASE)


Film = collections.namedtuple("Film", "index nominal delta sigma")


class FilmError(RuntimeError):
    """The parameter file or header does not have the expected form."""


def film_lines(text):
    """Line index, nominal value, corner shift and relative sigma of each film in a parameters_res file."""
    found = {}
    for index, line in enumerate(text.splitlines()):
        match = PARAMETER.match(line.strip())
        if match and match.group(1) in FILMS:
            if match.group(1) in found:
                raise FilmError(f"{match.group(1)} is defined twice")
            sigma = SIGMA.search(match.group(4))
            found[match.group(1)] = Film(index, float(match.group(2)), float(match.group(3)),
                                         float(sigma.group(1)) if sigma else None)
    missing = [name for name in FILMS if name not in found]
    if missing:
        raise FilmError(f"no {', '.join(missing)} in the parameter file")
    return found


def relative_sigmas(text):
    sigmas = {name: film.sigma for name, film in film_lines(text).items()}
    if any(sigma is None or sigma <= 0 for sigma in sigmas.values()):
        raise FilmError(f"a film has no process sigma: {sigmas}")
    return sigmas


def cross(text, factors):
    """The parameter file with each named film at factor times its nominal value.

    The process term is kept as the kit writes it. It draws nothing, because MC_PR_SWITCH is zero.
    """
    unknown = set(factors) - set(FILMS)
    if unknown:
        raise FilmError(f"not a film parameter: {sorted(unknown)}")
    lines = text.splitlines()
    for name, film in film_lines(text).items():
        if name not in factors:
            continue
        factor = factors[name]
        if not 0.5 < factor < 1.5:
            raise FilmError(f"{name} factor {factor} is outside 0.5 to 1.5")
        tail = PARAMETER.match(lines[film.index].strip()).group(4)
        lines[film.index] = f".param {name} = {{{film.nominal * factor:.6g}}}{tail}"
    return "\n".join(lines) + "\n"


def sigma_factors(text, slow, count=3):
    """High_po sheet and head count sigma up and generic_po count sigma down, or the reverse."""
    if not count > 0:
        raise FilmError(f"{count} is not a number of sigmas")
    sigma = relative_sigmas(text)
    sign = count if slow else -count
    return {HIGH_PO: 1 + sign * sigma[HIGH_PO], HEAD: 1 + sign * sigma[HEAD],
            GENERIC_PO: 1 - sign * sigma[GENERIC_PO]}


def corner_factors(high_text, low_text, slow):
    """The films at the kit's own corner values, taken from its high and low parameter files.

    Slow films take high_po sheet and head from the high file and generic_po from the low one.
    """
    high, low = film_lines(high_text), film_lines(low_text)
    up, down = (high, low) if slow else (low, high)
    factors = {name: 1 + up[name].delta / up[name].nominal for name in (HIGH_PO, HEAD)}
    factors[GENERIC_PO] = 1 + down[GENERIC_PO].delta / down[GENERIC_PO].nominal
    if slow != (factors[HIGH_PO] > 1 > factors[GENERIC_PO]):
        raise FilmError(f"the kit's high and low files do not move the films as expected: {factors}")
    return factors


def resistor_include(header_text):
    """Index and path of the single parameters_res include in a model header."""
    hits = [(index, match.group(1)) for index, line in enumerate(header_text.splitlines())
            if (match := INCLUDE.match(line.strip()))]
    if len(hits) != 1:
        raise FilmError(f"expected one parameters_res include in the header, found {len(hits)}")
    return hits[0]


def crossed_header(header, folder, factors=None, slow=None, sigmas=3):
    """Write an edited parameter file and a header that includes it in its place.

    Give either factors, or slow (True or False) with a number of process sigmas, or with
    sigmas "full" for the kit's own corner values. Returns the new header's path and the
    factors used.
    """
    with open(header) as handle:
        header_text = handle.read()
    index, source = resistor_include(header_text)
    with open(source) as handle:
        parameters = handle.read()
    if factors is None:
        if slow is None:
            raise FilmError("give factors or a direction")
        if sigmas == "full":
            texts = []
            for corner in ("high", "low"):
                with open(os.path.join(os.path.dirname(source), f"parameters_res_{corner}.spice")) as handle:
                    texts.append(handle.read())
            factors = corner_factors(*texts, slow)
        else:
            factors = sigma_factors(parameters, slow, sigmas)

    os.makedirs(folder, exist_ok=True)
    edited = os.path.join(os.path.abspath(folder), "parameters_res_crossed.spice")
    with open(edited, "w") as handle:
        handle.write(cross(parameters, factors))
    lines = header_text.splitlines()
    lines[index] = f".include {edited}"
    path = os.path.join(os.path.abspath(folder), "header_crossed.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path, factors


def main(argv):
    if len(argv) != 6:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        factors = dict(zip(FILMS, (float(value) for value in argv[3:])))
        path, _ = crossed_header(argv[1], argv[2], factors)
    except (FilmError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ----------------------------------------------------------------------------
# signoffconfig.py    signoff configurations of one built corner
# ----------------------------------------------------------------------------

from pathlib import Path

from .corner import Corner


class SignoffConfigError(RuntimeError):
    pass


def configuration(corner_name, libraries, cells, title):
    """A models configuration of one corner that names the libraries and the
    cells they hold."""
    corner = Corner.parse(corner_name)
    if not libraries or not cells:
        raise SignoffConfigError(f"{title}: no library or no cell at {corner_name}")
    paths = ", ".join(f'"{path}"' for path in libraries)
    names = ", ".join(f'"{cell}"' for cell in sorted(cells))
    return (f'# {title}, written by ivcornerfit\n'
            f'kind = "models"\nkit  = "sky130hd"\n\n[[corner]]\nname    = "{corner_name}"\n'
            f'process = "{corner.process}"\nvdd     = {corner.vdd:.2f}\ntemp    = {corner.temp:g}\n'
            f'lib     = [{paths}]\n\n[library]\ncells = [{names}]\n')


def corner_configurations(corner_name, build, output):
    """The merged library and the one-cell files of a built corner, each in
    a configuration of its own for signoff's liberty check, since signoff
    takes each cell once per corner. Gives the two paths."""
    folder = Path(build) / "lib" / corner_name
    merged = folder / f"ivcornerfit__{corner_name}.lib"
    one_cell = sorted((folder / "cells").glob("*.lib"))
    if not merged.exists():
        raise SignoffConfigError(f"the merged library {merged} is missing")
    if not one_cell:
        raise SignoffConfigError(f"no one-cell library was written at {corner_name}")
    cells = [path.stem for path in one_cell]

    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    written = []
    for name, libraries in ((f"ivcornerfit_{corner_name}", [merged]),
                            (f"ivcornerfit_{corner_name}_cells", one_cell)):
        path = output / f"{name}.toml"
        path.write_text(configuration(corner_name, [str(library) for library in libraries],
                                      cells, f"libraries of {corner_name}"))
        written.append(path)
    return written

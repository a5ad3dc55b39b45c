def stand_in_ngspice(folder, output, status=0):
    """An ngspice stand-in that prints a fixed output and exits with a fixed status."""
    path = folder / "ngspice_stand_in"
    (folder / "stand_in.out").write_text(output)
    path.write_text(f"#!/bin/sh\ncat '{folder / 'stand_in.out'}'\nexit {status}\n")
    path.chmod(0o755)
    return str(path)

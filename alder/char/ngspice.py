import os
import re
import subprocess
from pathlib import Path

# Lines of ngspice's output that void a run
FAILURE = re.compile(r"error|timestep too small|singular matrix|aborted|cannot|can't|not found|not a valid", re.I)


class NgspiceError(Exception):
    pass


def spiceinit(folder):
    """The .spiceinit that each run folder needs: PSP models, one thread."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = pdk / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
    if not osdi.exists():
        raise NgspiceError(f"{osdi} is missing: PDK_ROOT must hold ihp-sg13g2")
    (Path(folder) / ".spiceinit").write_text(
        f"set ngbehavior=hsa\nset num_threads=1\nosdi '{osdi}'\n")


class Session:
    """One ngspice process in pipe mode, fed command blocks that each end with a marker line."""

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.count = 0
        spiceinit(self.folder)
        self.log = open(self.folder / "ngspice.log", "w")
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", Path(deck).name], cwd=self.folder, text=True, bufsize=1,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except OSError as error:
            raise NgspiceError(f"ngspice can't be started ({error})") from None
        try:
            self.send(["set wr_singlescale", "set wr_vecnames", "option numdgt=9"])
        except NgspiceError:
            self.close()
            raise

    def send(self, commands):
        """Runs the commands and returns what ngspice printed; any failure line raises."""
        self.count += 1
        marker = f"@@alder_char_{self.count}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise NgspiceError(f"ngspice in {self.folder} has stopped") from None
        printed = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            printed.append(line)
        else:
            raise NgspiceError(f"ngspice in {self.folder} stopped during: {commands[-1]}")
        failed = [line.strip() for line in printed if FAILURE.search(line) and "->" not in line]
        if failed:
            raise NgspiceError(f"ngspice in {self.folder}: {failed[0]}")
        return printed

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            self.process.wait()
        self.log.close()

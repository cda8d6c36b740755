import os, shutil
def main():
    for k, v in sorted(os.environ.items()):
        if k.startswith("SIGNOFF"): print(k, v)
    shutil.copy(os.environ["SIGNOFF_HEADER"], "/tmp/serial_header.sp")
    shutil.copy(os.environ["SIGNOFF_NETLIST"], "/tmp/serial_netlist.sp")

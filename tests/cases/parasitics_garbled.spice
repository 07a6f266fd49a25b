Extracting r2v into r2v.ext:
Error: cell r2v has no ports
<?xml version="1.0"?><netlist cell="r2v"/>
C0 n1 VSS 1f

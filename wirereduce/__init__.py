"""Wire-reduction methods on ASAP7 clock nets and local supply rails, each measured against the flat net in
ngspice."""
__version__ = "0.1.0"

"""wirereduce: wire-reduction methods on ASAP7 clock nets and local rails, each measured against the flat
net in ngspice (architecture: the project's plan)."""
__version__ = "0.1.0"
